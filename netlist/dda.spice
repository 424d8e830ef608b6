*-------------------------------------------------------------------------------
* dda.spice  differential difference amplifier, Miller compensated
*-------------------------------------------------------------------------------

.subckt dda z n p w w_sense ib vdd vss

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------
* The rppd carries the 10 uA bias and lifts the sink cascode gates about
* 0.2 V above the stacked diodes. Its drop follows the rppd corner, so the
* headroom bench records the sink and cascode Vds at every corner.
Xbias_shift  ib         bias       vss        rppd           w=0.5u     l=40u    b=0             $ level shift, about 0.2 V
Xbias_casc   bias       ib         bias_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2       $ stacked diode, 10 uA, long composite L
Xbias_diode  bias_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2       $ stacked diode, 10 uA

Xtail_zn_1   tail_zn    bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2       $ 23 uA per tail, L for output resistance
Xtail_zn_2   tail_zn    bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xtail_pw_1   tail_pw    bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2       $ 23 uA per tail
Xtail_pw_2   tail_pw    bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2

*-------------------------------------------------------------------------------
* Input pairs
*-------------------------------------------------------------------------------
Xz_1         stage1     z          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6       $ 48u a side, weak inversion keeps the tail above 150 mV at slow
Xz_2         stage1     z          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xz_3         stage1     z          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xz_4         stage1     z          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xn_1         mirror     n          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6       $ matched to z
Xn_2         mirror     n          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xn_3         mirror     n          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xn_4         mirror     n          tail_zn    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xp_1         stage1     p          tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6       $ same pair as (z, n), so beta_p tracks beta_z
Xp_2         stage1     p          tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xp_3         stage1     p          tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xp_4         stage1     p          tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xw_1         mirror     w_sense    tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6       $ matched to p
Xw_2         mirror     w_sense    tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xw_3         mirror     w_sense    tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6
Xw_4         mirror     w_sense    tail_pw    vss    sg13_lv_nmos   w=12u    l=0.13u  ng=6

*-------------------------------------------------------------------------------
* Mirror load
*-------------------------------------------------------------------------------
Xmirror_1    mirror     mirror     vdd        vdd    sg13_lv_pmos   w=13u    l=0.25u  ng=4       $ short L for the mirror doublet
Xmirror_2    mirror     mirror     vdd        vdd    sg13_lv_pmos   w=13u    l=0.25u  ng=4
Xload_1      stage1     mirror     vdd        vdd    sg13_lv_pmos   w=13u    l=0.25u  ng=4       $ matched to the mirror diode
Xload_2      stage1     mirror     vdd        vdd    sg13_lv_pmos   w=13u    l=0.25u  ng=4

*-------------------------------------------------------------------------------
* Second stage
*-------------------------------------------------------------------------------
* The 15-unit sink sets about 150 uA. The short drive devices need more Vsg
* than the mirror, so stage1 sits about 20 mV under the mirror node.
Xdrive_1     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2       $ short and narrow, the stage1 gate area sets the second pole
Xdrive_2     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_3     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_4     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_5     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_6     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_7     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_8     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_9     w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_10    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_11    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_12    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_13    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_14    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_15    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_16    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_17    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_18    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_19    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_20    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_21    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_22    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2
Xdrive_23    w          stage1     vdd        vdd    sg13_lv_pmos   w=8u     l=0.15u  ng=2

Xsink_casc_1 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2       $ cascode, 15 x ib
Xsink_casc_2 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_3 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_4 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_5 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_6 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_7 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_8 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_9 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_10 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_11 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_12 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_13 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_14 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_casc_15 w          ib         sink_mid   vss    sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xsink_1      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2       $ 15 x ib, about 150 uA
Xsink_2      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_3      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_4      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_5      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_6      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_7      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_8      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_9      sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_10     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_11     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_12     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_13     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_14     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2
Xsink_15     sink_mid   bias       vss        vss    sg13_lv_nmos   w=10u    l=1u     ng=2

*-------------------------------------------------------------------------------
* Miller compensation
*-------------------------------------------------------------------------------
Xnull        stage1     miller     vss        rppd           w=1u       l=9u     b=0             $ 2.3 kOhm, puts the zero near the second pole, PM above 55 deg
Xcomp        miller     w                     cap_cmim       w=12.2u    l=12.2u                  $ 0.22 pF Miller capacitor

.ends dda
