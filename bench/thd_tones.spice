*-------------------------------------------------------------------------------
* thd_tones.spice  tones, amplitude sizing and waveforms of the THD benches
*-------------------------------------------------------------------------------
* An AC run at the operating point sizes in1 for 100 mVpp at out at each tone,
* because the gain at 10 MHz and 2.5 MHz follows the untrimmed Q and f0.
Vsupply vdd     0 {vdd}
Vin1    in1_src 0 dc {agnd + cm} ac 1 sin({agnd + cm} {a_in * out_scale} {f_in})
.param a_in=50m f_in=1Meg

* out_scale and cm are 1 and 0 in sign-off; the amplitude and input
* common-mode records sweep them with --at
.param out_scale=1 cm=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(in1_src)

ac lin 10 1Meg 10Meg
let a_1m  = 0.05 / mag(v(out)[0] / v(in1_src)[0])
let a_10m = 0.05 / mag(v(out)[9] / v(in1_src)[9])
set amplitude_1m = "$&a_1m"
set amplitude_10m = "$&a_10m"

alterparam range=1
alterparam range_end=1
reset
ac lin 4 1Meg 2.5Meg
let a_2m5 = 0.05 / mag(v(out)[3] / v(in1_src)[3])
set amplitude_2m5 = "$&a_2m5"

* high range, 1 MHz
alterparam range=0
alterparam range_end=0
alterparam a_in=$amplitude_1m
reset
tran 0.5n 3u 1u 0.5n
linearize v(out)
wrdata thd_dbc.dat v(out)

* high range, 10 MHz
alterparam a_in=$amplitude_10m
alterparam f_in=10Meg
reset
tran 0.2n 1.5u 0.5u 0.2n
linearize v(out)
wrdata thd_f0_dbc.dat v(out)

* low range, 2.5 MHz
alterparam range=1
alterparam range_end=1
alterparam a_in=$amplitude_2m5
alterparam f_in=2.5Meg
reset
tran 0.5n 3u 1u 0.5n
linearize v(out)
wrdata thd_f0_low_dbc.dat v(out)
.endc
