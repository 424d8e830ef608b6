*-------------------------------------------------------------------------------
* gm_cell.spice  weak-inversion multi-tanh transconductor
*-------------------------------------------------------------------------------
.subckt gm_cell inp inn z ib vdd vss

*-------------------------------------------------------------------------------
* Tail mirror
*-------------------------------------------------------------------------------
* Tails of 9, 4 and 9 fingers against a 22-finger diode split I_B as
* 0.41 : 0.18 : 0.41. With the 18:1 skew this ratio gave the lowest THD in a
* DC sweep of the triplet, -52 dBc for 87 mV peak at tt.
Xdiode       ib         ib         vss        vss    sg13_lv_nmos   w=44u    l=2u     ng=22 $ 2 um units, wide for a low tail Vdsat
Xtail_1      tail1      ib         vss        vss    sg13_lv_nmos   w=18u    l=2u     ng=9
Xtail_2      tail2      ib         vss        vss    sg13_lv_nmos   w=8u     l=2u     ng=4
Xtail_3      tail3      ib         vss        vss    sg13_lv_nmos   w=18u    l=2u     ng=9

*-------------------------------------------------------------------------------
* Triplet
*-------------------------------------------------------------------------------
* The outer pairs are skewed 18:1 in opposite senses, offset by n U_T ln 18,
* so their gm peaks flank the centre pair's. gm = 5.7 / V x I_B at tt.
Xbig_p       side_a     inp        tail1      vss    sg13_lv_nmos   w=72u    l=0.5u   ng=18 $ 18 units of 4 um, deep weak inversion
Xsmall_n     side_b     inn        tail1      vss    sg13_lv_nmos   w=4u     l=0.5u   ng=1  $ one unit
Xmid_p       side_a     inp        tail2      vss    sg13_lv_nmos   w=28u    l=0.5u   ng=7  $ 7 units, same density as the big device
Xmid_n       side_b     inn        tail2      vss    sg13_lv_nmos   w=28u    l=0.5u   ng=7
Xsmall_p     side_a     inp        tail3      vss    sg13_lv_nmos   w=4u     l=0.5u   ng=1
Xbig_n       side_b     inn        tail3      vss    sg13_lv_nmos   w=72u    l=0.5u   ng=18

*-------------------------------------------------------------------------------
* PMOS mirrors
*-------------------------------------------------------------------------------
* The pair drains see Early voltages near 1 V, so no pair drain is the output.
* Side a is copied into z, side b into the NMOS sink.
Xload_a      side_a     side_a     vdd        vdd    sg13_lv_pmos   w=96u    l=0.5u   ng=24 $ wide, low Vsg keeps the pair drains high
Xload_b      side_b     side_b     vdd        vdd    sg13_lv_pmos   w=96u    l=0.5u   ng=24
Xsource_a    z          side_a     vdd        vdd    sg13_lv_pmos   w=96u    l=0.5u   ng=24 $ Early voltage about 7 V
Xsource_b    sink_in    side_b     vdd        vdd    sg13_lv_pmos   w=96u    l=0.5u   ng=24

*-------------------------------------------------------------------------------
* Cascoded NMOS sink
*-------------------------------------------------------------------------------
* The stacked diodes put sink_in near the analog ground, so source_b and
* source_a see about the same Vsd and the mirrors add little offset.
Xcasc_in     sink_in    sink_in    sink_mid   vss    sg13_lv_nmos   w=3u     l=0.5u   ng=1  $ narrow, lifts sink_in to about 0.7 V
Xsink_in     sink_mid   sink_mid   vss        vss    sg13_lv_nmos   w=12u    l=0.5u   ng=2
Xcasc_out    z          sink_in    sink_low   vss    sg13_lv_nmos   w=3u     l=0.5u   ng=1
Xsink_out    sink_low   sink_mid   vss        vss    sg13_lv_nmos   w=12u    l=0.5u   ng=2

.ends gm_cell
