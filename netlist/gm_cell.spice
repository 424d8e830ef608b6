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
* Level shift into the sink
*-------------------------------------------------------------------------------
* sink_in must sit where z sits, so that source_b and source_a see the same
* Vsd. A PMOS common-gate stage on the outer tails puts it at the tails' mean
* plus a PMOS Vsg, which follows the input common mode less an NMOS Vgs plus a
* PMOS Vsg at every corner. It lands 0 to 45 mV above z. The halves on tail1
* and tail3 cancel their differential swing, and their well is sink_in, so the
* body effect does not move the shift with the supply.
Xshift_1     sink_gate  tail1      sink_in    sink_in sg13_lv_pmos  w=192u   l=0.3u   ng=48 $ wide and short, low Vsg
Xshift_3     sink_gate  tail3      sink_in    sink_in sg13_lv_pmos  w=192u   l=0.3u   ng=48

*-------------------------------------------------------------------------------
* Cascoded NMOS sink
*-------------------------------------------------------------------------------
* The sink runs in strong inversion, where a given Vt error costs less current
* than in weak inversion. Its Vgs at code 63 and slow must stay under z less
* 150 mV, which sets W/L = 3.
Xsink_in     sink_gate  sink_gate  vss        vss    sg13_lv_nmos   w=6u     l=2u     ng=1  $ 12 um2, for offset
Xcasc_out    z          casc_bias  sink_low   vss    sg13_lv_nmos   w=12u    l=1u     ng=2  $ long, little DIBL
Xsink_out    sink_low   sink_gate  vss        vss    sg13_lv_nmos   w=6u     l=2u     ng=1

*-------------------------------------------------------------------------------
* Cascode bias
*-------------------------------------------------------------------------------
* One finger off each PMOS diode gives I_B / 24 whatever the signal. The
* replica sink and cascode run at the densities of the sink and its cascode,
* so sink_low sits within about 45 mV of sink_gate and both sinks see one Vds.
Xbias_a      casc_bias  side_a     vdd        vdd    sg13_lv_pmos   w=4u     l=0.5u   ng=1
Xbias_b      casc_bias  side_b     vdd        vdd    sg13_lv_pmos   w=4u     l=0.5u   ng=1
Xbias_casc   casc_bias  casc_bias  bias_mid   vss    sg13_lv_nmos   w=1.5u   l=1u     ng=1
Xbias_sink   bias_mid   bias_mid   vss        vss    sg13_lv_nmos   w=0.5u   l=2u     ng=1

.ends gm_cell
