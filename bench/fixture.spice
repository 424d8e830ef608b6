*-------------------------------------------------------------------------------
* fixture.spice  chip-top LP filter between its bench sources
*-------------------------------------------------------------------------------
* The including deck drives vdd and in1_src, sets the parameters code, range,
* range_end, t_range and r_pin, and includes the vddda it wants: the loop
* bench brings its own, opened at w.

.include netlist/clutch_biquad.spice
.include netlist/clutch_biquad_lp.spice

Xdut in1 out agnd range_low tune5 tune4 tune3 tune2 tune1 tune0 ibias vdd 0 clutch_biquad_lp

*-------------------------------------------------------------------------------
* Analog ground, input, master current, load
*-------------------------------------------------------------------------------
Vagnd   agnd_src 0      {agnd}
Ragnd   agnd_src agnd   20
Rin1    in1_src  in1    1k
Ibias   vdd      ibias  {ibias}
Rbias   vdd      ibias  10Meg
Cload   out      0      0.5p

*-------------------------------------------------------------------------------
* Range and tune pins, 1 kOhm and 1 ns edges
*-------------------------------------------------------------------------------
Vrange  range_src 0 pwl(0 {range*vdd} {t_range} {range*vdd} {t_range+1n} {range_end*vdd})
Rrange  range_src range_low {r_pin}
Vtune5  tune5_src 0 {(floor(code/32) - 2*floor(code/64)) * vdd}
Vtune4  tune4_src 0 {(floor(code/16) - 2*floor(code/32)) * vdd}
Vtune3  tune3_src 0 {(floor(code/8)  - 2*floor(code/16)) * vdd}
Vtune2  tune2_src 0 {(floor(code/4)  - 2*floor(code/8))  * vdd}
Vtune1  tune1_src 0 {(floor(code/2)  - 2*floor(code/4))  * vdd}
Vtune0  tune0_src 0 {(code           - 2*floor(code/2))  * vdd}
Rtune5  tune5_src tune5 {r_pin}
Rtune4  tune4_src tune4 {r_pin}
Rtune3  tune3_src tune3 {r_pin}
Rtune2  tune2_src tune2 {r_pin}
Rtune1  tune1_src tune1 {r_pin}
Rtune0  tune0_src tune0 {r_pin}
