* bias_dac.sp  bias DAC output current over the 64 codes
*-------------------------------------------------------------------------------
.param r_pin=1k

Xdac ibias tune5 tune4 tune3 tune2 tune1 tune0 ib_gm ib_dda vdd 0 bias_dac

*-------------------------------------------------------------------------------
* Supply and master current
*-------------------------------------------------------------------------------
Vsupply vdd    0     {vdd}
Ibias   vdd    ibias {ibias}
Rbias   vdd    ibias 10Meg

*-------------------------------------------------------------------------------
* Tune pins, full swing through 1 kOhm
*-------------------------------------------------------------------------------
Vtune5  tune5_src 0 0
Vtune4  tune4_src 0 0
Vtune3  tune3_src 0 0
Vtune2  tune2_src 0 0
Vtune1  tune1_src 0 0
Vtune0  tune0_src 0 0
Rtune5  tune5_src tune5 {r_pin}
Rtune4  tune4_src tune4 {r_pin}
Rtune3  tune3_src tune3 {r_pin}
Rtune2  tune2_src tune2 {r_pin}
Rtune1  tune1_src tune1 {r_pin}
Rtune0  tune0_src tune0 {r_pin}

*-------------------------------------------------------------------------------
* Loads, the next stages' bias inputs
*-------------------------------------------------------------------------------
* gm_cell tail diode
Vgm          ib_gm      gm_diode   0
Xgm_diode    gm_diode   gm_diode   0          0      sg13_lv_nmos   w=44u    l=2u     ng=22

* dda bias, the three devices of its Bias section
Vdda         ib_dda     ib         0
Xbias_shift  ib         bias       0          rppd           w=0.5u     l=40u    b=0
Xbias_casc   bias       ib         bias_mid   0      sg13_lv_nmos   w=10u    l=0.5u   ng=2
Xbias_diode  bias_mid   bias       0          0      sg13_lv_nmos   w=10u    l=1u     ng=2

.control
set num_threads=1

*-------------------------------------------------------------------------------
* One operating point a code
*-------------------------------------------------------------------------------
* The pin level comes from a first op, because a .param is no vector here.
* Each slot starts at -1 and the previous plot is dropped before every op, so a
* failed op leaves its slot negative rather than repeating the last code.
let supply = 0
let gm_current = vector(64) * 0 - 1
let dda_current = vector(64) * 0 - 1
let code = 0
op
let const.supply = v(vdd)
while code < 64
  let level5 = (floor(code/32) - 2*floor(code/64)) * supply
  let level4 = (floor(code/16) - 2*floor(code/32)) * supply
  let level3 = (floor(code/8)  - 2*floor(code/16)) * supply
  let level2 = (floor(code/4)  - 2*floor(code/8))  * supply
  let level1 = (floor(code/2)  - 2*floor(code/4))  * supply
  let level0 = (code           - 2*floor(code/2))  * supply
  alter vtune5 dc = $&level5
  alter vtune4 dc = $&level4
  alter vtune3 dc = $&level3
  alter vtune2 dc = $&level2
  alter vtune1 dc = $&level1
  alter vtune0 dc = $&level0
  destroy $curplot
  op
  let gm_current[code] = i(vgm)
  let dda_current[code] = i(vdda)
  let code = code + 1
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
let ran = supply gt 0
let ib_monotonic = 1
let ib_step_max_pct = 0
let code = 0
while code < 64
  if gm_current[code] le 0
    let ran = 0
  end
  if dda_current[code] le 0
    let ran = 0
  end
  if code gt 0
    let step_pct = abs(gm_current[code] - gm_current[code-1]) / gm_current[code-1] * 100
    if step_pct gt ib_step_max_pct
      let ib_step_max_pct = step_pct
    end
    if gm_current[code] le gm_current[code-1]
      let ib_monotonic = 0
    end
  end
  let code = code + 1
end

if ran eq 1
  let ib_ua_code0 = gm_current[0] * 1e6
  let ib_ua_code32 = gm_current[32] * 1e6
  let ib_ua_code63 = gm_current[63] * 1e6
  let ib_span = gm_current[63] / gm_current[0]
  let idda_ua = dda_current[32] * 1e6
  echo "ib_ua_code0 = $&ib_ua_code0"
  echo "ib_ua_code32 = $&ib_ua_code32"
  echo "ib_ua_code63 = $&ib_ua_code63"
  echo "ib_span = $&ib_span"
  echo "ib_step_max_pct = $&ib_step_max_pct"
  echo "ib_monotonic = $&ib_monotonic"
  echo "idda_ua = $&idda_ua"
else
  echo "error: an operating point of the code sweep failed"
end
.endc
.end
