* lowpass.sp  LP pass and stop tones from power-up, mid code
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

Vsupply vdd      0       pwl(0 0 1u {vdd})
Vpass   in1_pass 0       sin({agnd} 50m {f_pass})
Vstop   in1_src  in1_pass sin(0 10m {f_stop})
.param f_pass=1Meg f_stop=60Meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(in1_src) v(out)

* high range: 1 MHz pass, 60 MHz stop
tran 0.5n 4u 3u 0.5n
linearize v(in1_src) v(out)
wrdata lowpass_high.dat v(in1_src) v(out)

* low range: 250 kHz pass, 15 MHz stop
alterparam range=1
alterparam range_end=1
alterparam f_pass=250k
alterparam f_stop=15Meg
reset
tran 1n 8u 4u 1n
linearize v(in1_src) v(out)
wrdata lowpass_low.dat v(in1_src) v(out)
.endc
.end
