*-------------------------------------------------------------------------------
* gm_cell.spice  weak-inversion multi-tanh transconductor
*-------------------------------------------------------------------------------
.subckt gm_cell inp inn z ib vdd vss

*-------------------------------------------------------------------------------
* Tail mirror
*-------------------------------------------------------------------------------
* Tails of 18, 8 and 18 fingers against a 44-finger diode split I_B as
* 0.41 : 0.18 : 0.41. With the 18:1 skew this ratio gave the lowest THD in a
* DC sweep of the triplet, -52 dBc for 87 mV peak at tt. A mismatch between
* the outer tails is an input offset, so the tails are twice the area that
* the ratio needs.
Xdiode       ib         ib         vss        vss    sg13_lv_nmos   w=88u    l=2u     ng=44 $ 2 um units, wide for a low tail Vdsat
Xtail_1      tail1      ib         vss        vss    sg13_lv_nmos   w=36u    l=2u     ng=18
Xtail_2      tail2      ib         vss        vss    sg13_lv_nmos   w=16u    l=2u     ng=8
Xtail_3      tail3      ib         vss        vss    sg13_lv_nmos   w=36u    l=2u     ng=18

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
* Side a is copied into z, side b into the NMOS sink. The mirror gates set the
* pole on the side nodes, whose lag raises Q at rc_slow_hot, so L is short.
Xload_a      side_a     side_a     vdd        vdd    sg13_lv_pmos   w=96u    l=0.3u   ng=24 $ wide, low Vsg keeps the pair drains high
Xload_b      side_b     side_b     vdd        vdd    sg13_lv_pmos   w=96u    l=0.3u   ng=24
Xsource_a    z          side_a     vdd        vdd    sg13_lv_pmos   w=96u    l=0.3u   ng=24
Xsource_b    sink_in    side_b     vdd        vdd    sg13_lv_pmos   w=96u    l=0.3u   ng=24

*-------------------------------------------------------------------------------
* Level shift into the sink
*-------------------------------------------------------------------------------
* sink_in must follow z, so that source_b and source_a see the same Vsd. An
* NMOS follower on z drives a PMOS common-gate stage, so sink_in sits an NMOS
* Vgs less a PMOS Vsg off z, 10 to 45 mV above it at every corner and code.
* The copies' Early currents then cancel in z, which leaves g_z to the
* cascode. The shift's gate and well move with its source, so its capacitance
* injects nothing into the sink.
Xtail_f      follow     ib         vss        vss    sg13_lv_nmos   w=8u     l=2u     ng=4  $ I_B / 11
Xfollow      vdd        z          follow     vss    sg13_lv_nmos   w=2u     l=0.5u   ng=1
Xshift       sink_gate  follow     sink_in    sink_in sg13_lv_pmos  w=48u    l=0.3u   ng=12 $ wide and short, low Vsg

*-------------------------------------------------------------------------------
* Cascoded NMOS sink
*-------------------------------------------------------------------------------
* The sink runs in strong inversion, where a given Vt error costs less current
* than in weak inversion. Its Vgs at code 63 and slow must stay under the
* trough of z less 150 mV, which sets W/L = 4. Its gate area trades the
* offset against the mirror pole.
Xsink_in     sink_gate  sink_gate  vss        vss    sg13_lv_nmos   w=6u     l=1.5u   ng=2  $ 9 um2, for offset
Xcasc_out    z          casc_bias  sink_low   vss    sg13_lv_nmos   w=12u    l=1u     ng=2  $ long, little DIBL
Xsink_out    sink_low   sink_gate  vss        vss    sg13_lv_nmos   w=6u     l=1.5u   ng=2

*-------------------------------------------------------------------------------
* Cascode bias
*-------------------------------------------------------------------------------
* One finger off each PMOS diode gives I_B / 24 whatever the signal. The
* replica sink runs at the sink's density and the replica cascode at two
* thirds of the cascode's. sink_low then sits within about 40 mV of sink_gate,
* so both sinks see nearly one Vds, and the cascode keeps 150 mV at slow.
Xbias_a      casc_bias  side_a     vdd        vdd    sg13_lv_pmos   w=4u     l=0.3u   ng=1
Xbias_b      casc_bias  side_b     vdd        vdd    sg13_lv_pmos   w=4u     l=0.3u   ng=1
Xbias_casc   casc_bias  casc_bias  bias_mid   vss    sg13_lv_nmos   w=2u     l=1u     ng=1
Xbias_sink   bias_mid   bias_mid   vss        vss    sg13_lv_nmos   w=0.5u   l=1.5u   ng=1

.ends gm_cell
