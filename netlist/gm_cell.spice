*-------------------------------------------------------------------------------
* gm_cell.spice  weak-inversion multi-tanh transconductor
*-------------------------------------------------------------------------------
.subckt gm_cell inp inn z ib vdd vss

*-------------------------------------------------------------------------------
* Tail mirror
*-------------------------------------------------------------------------------
Xdiode_1     ib         ib         vss        vss    sg13_lv_nmos   w=20u    l=2u     ng=2  $ 0.1 V saturation at 30 uA
Xdiode_2     ib         ib         vss        vss    sg13_lv_nmos   w=20u    l=2u     ng=2
Xtail_1      tail1      ib         vss        vss    sg13_lv_nmos   w=20u    l=2u     ng=2  $ half of I_B each
Xtail_2      tail2      ib         vss        vss    sg13_lv_nmos   w=20u    l=2u     ng=2

*-------------------------------------------------------------------------------
* Doublet
*-------------------------------------------------------------------------------
* The pairs are skewed 4:1 in opposite senses, offset by n U_T ln 4 (about
* 44 mV), so the cubic term cancels and gm = 0.32 I_B / (n U_T).
Xbig_p       side_a     inp        tail1      vss    sg13_lv_nmos   w=64u    l=0.5u   ng=8  $ IC about 0.13 at code 63
Xsmall_n     side_b     inn        tail1      vss    sg13_lv_nmos   w=16u    l=0.5u   ng=2
Xsmall_p     side_a     inp        tail2      vss    sg13_lv_nmos   w=16u    l=0.5u   ng=2
Xbig_n       side_b     inn        tail2      vss    sg13_lv_nmos   w=64u    l=0.5u   ng=8

*-------------------------------------------------------------------------------
* PMOS mirrors
*-------------------------------------------------------------------------------
* The pair drains see Early voltages near 1 V, so no pair drain is the output.
* Side a is copied into z, side b into the NMOS mirror.
Xload_a      side_a     side_a     vdd        vdd    sg13_lv_pmos   w=16u    l=0.5u   ng=2  $ IC about 2 at code 63, short L for the mirror pole
Xload_b      side_b     side_b     vdd        vdd    sg13_lv_pmos   w=16u    l=0.5u   ng=2
Xsource_a    z          side_a     vdd        vdd    sg13_lv_pmos   w=16u    l=0.5u   ng=2  $ Early voltage about 7 V
Xsource_b    sink_in    side_b     vdd        vdd    sg13_lv_pmos   w=16u    l=0.5u   ng=2

*-------------------------------------------------------------------------------
* Cascoded NMOS sink
*-------------------------------------------------------------------------------
* The stacked diodes put sink_in near the analog ground, so source_b and
* source_a see about the same Vsd and the mirrors add little offset.
Xcasc_in     sink_in    sink_in    sink_mid   vss    sg13_lv_nmos   w=2u     l=0.5u   ng=1  $ narrow, lifts sink_in to about 0.7 V
Xsink_in     sink_mid   sink_mid   vss        vss    sg13_lv_nmos   w=8u     l=0.5u   ng=1
Xcasc_out    z          sink_in    sink_low   vss    sg13_lv_nmos   w=2u     l=0.5u   ng=1
Xsink_out    sink_low   sink_mid   vss        vss    sg13_lv_nmos   w=8u     l=0.5u   ng=1

*-------------------------------------------------------------------------------
* Wire loads
*-------------------------------------------------------------------------------
Cw_side_a    side_a     vss        5f                                             $ estimated wire load
Cw_side_b    side_b     vss        5f                                             $ estimated wire load
Cw_sink_in   sink_in    vss        3f                                             $ estimated wire load
Cw_tail1     tail1      vss        3f                                             $ estimated wire load
Cw_tail2     tail2      vss        3f                                             $ estimated wire load

.ends gm_cell
