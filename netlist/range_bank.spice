*-------------------------------------------------------------------------------
* range_bank.spice  switched capacitor bank for the two ranges
*-------------------------------------------------------------------------------

.subckt range_bank x z in2 in3 range_low vdd vss

* Each section switch is split into two NMOS in series. In the high range the
* middle node is lifted to vdd, so the upper device sees a negative Vgs. A single
* NMOS sized for the on-resistance leaks about 25 nA at 85 C.

*-------------------------------------------------------------------------------
* C1 at node x
*-------------------------------------------------------------------------------
Xc1          x         in2        cap_cmim               w=33.8u  l=33.8u           $ x at 2.8 pF with 0.6 pF outside
Xsection1a   x         b1         cap_cmim               w=59.8u  l=59.8u           $ half of 10.7 pF, 8 pF cmim limit
Xsection1b   x         b1         cap_cmim               w=59.8u  l=59.8u           $ half of 10.7 pF, 8 pF cmim limit

Xupper1      b1        range_low  mid1   vss  sg13_lv_nmos  w=28u    l=0.13u  ng=8  $ 29 Ohm when hot, half of 70 Ohm
Xlower1      mid1      range_low  vss    vss  sg13_lv_nmos  w=28u    l=0.13u  ng=8  $ 29 Ohm when hot, half of 70 Ohm
Xhold1       b1        range_low  x      vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=4  $ b1 follows x; its doublet sits far above f0
Xlift1       mid1      range_low  vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u        $ carries 70 nA of lower leakage

*-------------------------------------------------------------------------------
* C2 at node z
*-------------------------------------------------------------------------------
Xc2          z         in3        cap_cmim               w=42.3u  l=42.3u           $ z at 3.1 pF, twice the node with N on in3
Xsection2a   z         b2         cap_cmim               w=55.4u  l=55.4u           $ half of 9.2 pF, 8 pF cmim limit
Xsection2b   z         b2         cap_cmim               w=55.4u  l=55.4u           $ half of 9.2 pF, 8 pF cmim limit

Xupper2      b2        range_low  mid2   vss  sg13_lv_nmos  w=28u    l=0.13u  ng=8  $ 29 Ohm when hot, scaled with the section
Xlower2      mid2      range_low  vss    vss  sg13_lv_nmos  w=28u    l=0.13u  ng=8  $ 29 Ohm when hot, scaled with the section
Xhold2       b2        range_low  z      vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=4  $ b2 follows z; its doublet sits far above f0
Xlift2       mid2      range_low  vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u        $ carries 70 nA of lower leakage

*-------------------------------------------------------------------------------
* range_low pull-down
*-------------------------------------------------------------------------------
Xweak01      range_low vdd        weak1  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak02      weak1     vdd        weak2  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak03      weak2     vdd        weak3  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak04      weak3     vdd        weak4  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak05      weak4     vdd        weak5  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak06      weak5     vdd        weak6  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak07      weak6     vdd        weak7  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak08      weak7     vdd        weak8  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak09      weak8     vdd        weak9  vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most
Xweak10      weak9     vdd        vss    vss  sg13_lv_nmos  w=0.15u  l=10u          $ ten in series, 0.34 uA at most

*-------------------------------------------------------------------------------
* Plate parasitics and wire loads
*-------------------------------------------------------------------------------
Cp_in2       in2       vss        86f                                               $ bottom plate, 5% of C1
Cp_b1        b1        vss        534f                                              $ bottom plate, 5% of the section
Cp_in3       in3       vss        114f                                              $ bottom plate, 5% of C2
Cp_b2        b2        vss        460f                                              $ bottom plate, 5% of the section

Cw_x         x         vss        20f                                               $ estimated wire load
Cw_z         z         vss        10f                                               $ estimated wire load
Cw_in2       in2       vss        5f                                                $ estimated wire load
Cw_in3       in3       vss        5f                                                $ estimated wire load
Cw_range_low range_low vss        10f                                               $ estimated wire load

.ends range_bank
