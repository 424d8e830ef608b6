* range_bank.sp  capacitance, switch resistance and leakage of range_bank
*-------------------------------------------------------------------------------

* One bank in each range, so that both are read from the same runs. x and z
* carry no filter load, so that every figure is the bank's alone.
Xhigh   x_high z_high in2_high in3_high range_pin_high vdd 0  range_bank
Xlow    x_low  z_low  in2_low  in3_low  range_pin_low  vdd 0  range_bank

Vsupply vdd 0 {vdd}

*-------------------------------------------------------------------------------
* Range pins, 1 kOhm
*-------------------------------------------------------------------------------
Vrange_high range_src_high 0               0
Rrange_high range_src_high range_pin_high  1k
Vrange_low  range_src_low  0               {vdd}
Rrange_low  range_src_low  range_pin_low   1k

*-------------------------------------------------------------------------------
* x and z at 0.75 V, in2 and in3 at the analog ground through 20 Ohm
*-------------------------------------------------------------------------------
* The zero-volt sources read the current into each pin.
Vx_high  x_src_high  0            dc {agnd} ac 1
Rx_high  x_src_high  x_feed_high  100
Vix_high x_feed_high x_high       0
Vz_high  z_src_high  0            dc {agnd} ac 0
Rz_high  z_src_high  z_feed_high  100
Viz_high z_feed_high z_high       0

Vx_low   x_src_low   0            dc {agnd} ac 1
Rx_low   x_src_low   x_feed_low   100
Vix_low  x_feed_low  x_low        0
Vz_low   z_src_low   0            dc {agnd} ac 0
Rz_low   z_src_low   z_feed_low   100
Viz_low  z_feed_low  z_low        0

Vagnd    agnd        0            {agnd}
Vi2_high in2_high    in2_r_high   0
Ri2_high in2_r_high  agnd         20
Vi3_high in3_high    in3_r_high   0
Ri3_high in3_r_high  agnd         20
Vi2_low  in2_low     in2_r_low    0
Ri2_low  in2_r_low   agnd         20
Vi3_low  in3_low     in3_r_low    0
Ri3_low  in3_r_low   agnd         20

.control
set num_threads=1

* Leakage, positive when the bank draws current from the pin
op
let leak1_na = i(vix_high) * 1e9
let leak2_na = i(viz_high) * 1e9
echo "leak1_na = $&leak1_na"
echo "leak2_na = $&leak2_na"

* Capacitance from the pin admittance, read at the f0 of each range (10 MHz
* high, 2.5 MHz low). The switch resistance is the real part of the section
* branch impedance at 25 MHz, where the branch current is the pin current less
* the current through the fixed capacitor, read in the in2 or in3 return. In a
* tt run of this bench on the schematic, that real part moved by less than
* 0.01 Ohm between 2.5 MHz and 25 MHz.
ac lin 10 2.5Meg 25Meg
let c1_high_pf    = imag(i(vix_high)[3] / v(x_high)[3]) / (2 * pi * frequency[3]) * 1e12
let c1_low_pf     = imag(i(vix_low)[0] / v(x_low)[0]) / (2 * pi * frequency[0]) * 1e12
let ratio1        = c1_low_pf / c1_high_pf
let r_switch1_ohm = real(v(x_low)[9] / (i(vix_low)[9] - i(vi2_low)[9]))
echo "c1_high_pf = $&c1_high_pf"
echo "c1_low_pf = $&c1_low_pf"
echo "ratio1 = $&ratio1"
echo "r_switch1_ohm = $&r_switch1_ohm"

* Same at z, with only z driven
alter vx_high acmag=0
alter vx_low  acmag=0
alter vz_high acmag=1
alter vz_low  acmag=1
ac lin 10 2.5Meg 25Meg
let c2_high_pf    = imag(i(viz_high)[3] / v(z_high)[3]) / (2 * pi * frequency[3]) * 1e12
let c2_low_pf     = imag(i(viz_low)[0] / v(z_low)[0]) / (2 * pi * frequency[0]) * 1e12
let ratio2        = c2_low_pf / c2_high_pf
let r_switch2_ohm = real(v(z_low)[9] / (i(viz_low)[9] - i(vi3_low)[9]))
echo "c2_high_pf = $&c2_high_pf"
echo "c2_low_pf = $&c2_low_pf"
echo "ratio2 = $&ratio2"
echo "r_switch2_ohm = $&r_switch2_ohm"
.endc
.end
