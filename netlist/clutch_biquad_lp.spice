*-------------------------------------------------------------------------------
* clutch_biquad_lp.spice  chip-top LP wiring of the biquad
*-------------------------------------------------------------------------------
.subckt clutch_biquad_lp in1 out agnd range_low tune5 tune4 tune3 tune2 tune1 tune0
+ ibias vdd vss

* in2 and in3 both on the analog ground gives the LP product response
Xfilter in1 agnd agnd out range_low tune5 tune4 tune3 tune2 tune1 tune0 ibias vdd vss
+ clutch_biquad
Cw_agnd agnd vss 30f                           $ estimated wire load

.ends clutch_biquad_lp
