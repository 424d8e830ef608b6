*-------------------------------------------------------------------------------
* dda.spice  differential difference amplifier, degenerated pairs, Miller compensated
*-------------------------------------------------------------------------------

.subckt dda z n p w w_sense ib vdd vss

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------
* The rppd carries the 10 uA bias and lifts the sink cascode gates about
* 0.2 V above the stacked diodes. Its drop follows the rppd corner, so the
* headroom bench records the sink and cascode Vds at every corner.
Xbias_shift    ib         bias       vss               rppd           w=0.5u   l=40u    b=0   $ level shift, about 0.2 V
Xbias_casc     bias       ib         bias_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2  $ stacked diode, 10 uA, long composite L
Xbias_diode    bias_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2  $ stacked diode, 10 uA

*-------------------------------------------------------------------------------
* Split tails
*-------------------------------------------------------------------------------
Xtail_z_1      src_z      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4  $ two units a source, about 46 uA
Xtail_z_2      src_z      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_n_1      src_n      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_n_2      src_n      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_p_1      src_p      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_p_2      src_p      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_w_1      src_w      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4
Xtail_w_2      src_w      bias       vss        vss    sg13_lv_nmos   w=20u    l=1u     ng=4

*-------------------------------------------------------------------------------
* Degenerated input pairs
*-------------------------------------------------------------------------------
* Each source follows its own gate, so the z tail sits lowest at the trough of
* z. The wide devices run in weak inversion to keep that tail above 150 mV at
* slow; the rppd between the sources sets the linear range.
Xz_1           stage1     z          src_z      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12 $ 96u a side, Vgs low enough for the tail at slow
Xz_2           stage1     z          src_z      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xz_3           stage1     z          src_z      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xz_4           stage1     z          src_z      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xn_1           mirror     n          src_n      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12 $ matched to z
Xn_2           mirror     n          src_n      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xn_3           mirror     n          src_n      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xn_4           mirror     n          src_n      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xp_1           stage1     p          src_p      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12 $ same pair as (z, n), so beta_p tracks beta_z
Xp_2           stage1     p          src_p      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xp_3           stage1     p          src_p      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xp_4           stage1     p          src_p      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xw_1           mirror     w_sense    src_w      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12 $ matched to p
Xw_2           mirror     w_sense    src_w      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xw_3           mirror     w_sense    src_w      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xw_4           mirror     w_sense    src_w      vss    sg13_lv_nmos   w=24u    l=0.13u  ng=12
Xdeg_zn        src_z      src_n      vss               rppd           w=1u     l=14u    b=0   $ 3.6 kOhm, linear past 156 mV at slow
Xdeg_pw        src_p      src_w      vss               rppd           w=1u     l=14u    b=0   $ matched to Xdeg_zn

*-------------------------------------------------------------------------------
* Mirror load
*-------------------------------------------------------------------------------
Xmirror_1      mirror     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8  $ short L for the mirror doublet, 92 uA
Xmirror_2      mirror     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8
Xmirror_3      mirror     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8
Xmirror_4      mirror     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8
Xload_1        stage1     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8  $ matched to the mirror diode
Xload_2        stage1     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8
Xload_3        stage1     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8
Xload_4        stage1     mirror     vdd        vdd    sg13_lv_pmos   w=26u    l=0.25u  ng=8

*-------------------------------------------------------------------------------
* Second stage
*-------------------------------------------------------------------------------
* The 21-unit sink sets about 210 uA, for the second pole under the halved
* Miller capacitor. The drive's Cgd adds to Cc, so its count is no larger.
Xdrive_1       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2  $ short and narrow, the stage1 gate area sets the second pole
Xdrive_2       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_3       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_4       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_5       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_6       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_7       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_8       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_9       w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_10      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_11      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_12      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_13      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_14      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_15      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_16      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_17      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_18      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_19      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_20      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_21      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_22      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_23      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_24      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_25      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_26      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_27      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_28      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_29      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_30      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_31      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_32      w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2

Xsink_casc_1   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2  $ cascode, 21 x ib
Xsink_casc_2   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_3   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_4   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_5   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_6   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_7   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_8   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_9   w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_10  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_11  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_12  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_13  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_14  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_15  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_16  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_17  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_18  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_19  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_20  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_21  w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_1        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2  $ 21 x ib, about 210 uA
Xsink_2        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_3        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_4        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_5        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_6        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_7        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_8        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_9        sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_10       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_11       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_12       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_13       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_14       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_15       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_16       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_17       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_18       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_19       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_20       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_21       sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2

*-------------------------------------------------------------------------------
* Miller compensation
*-------------------------------------------------------------------------------
* The nulling zero sits near the crossover, not above it, because it also
* cancels the pole of the stage1 node; at 2 to 3 times the crossover the
* margin at rc_fast_cold fell under 62 deg.
Xnull          stage1     miller     vss               rppd           w=1u     l=30u    b=0   $ 7.8 kOhm
Xcomp          miller     w                            cap_cmim       w=8.6u   l=8.6u         $ 0.11 pF, half of before

.ends dda
