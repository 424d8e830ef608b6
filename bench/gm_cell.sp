* gm_cell.sp  transconductance and output conductance of the gm_cell
*-------------------------------------------------------------------------------
.param code=32 tie=0 ac_in=1 ac_inn=0 ac_z=0
.param a_p=0 a_n=0 a_z=0 cm=0 f_sig=10Meg

Xdut inp inn zpin ib vdd 0 gm_cell

*-------------------------------------------------------------------------------
* Supply, bias current, inputs, output
*-------------------------------------------------------------------------------
* I_B = 0.75 uA x (17 + code) is the DAC's output for a 10 uA master current.
* tie = 1 drives inn against inp for the differential transfer, and tie = 0
* holds inn at the analog ground for the small-signal runs. The zero-volt
* probes read the currents out of z and into both gates.
Vsupply vdd     0      {vdd}
Ib      vdd     ib     {ibias * 0.075 * (17 + code)}
Rb      vdd     ib     10Meg
Vcm     cm      0      {agnd + cm}
Vdiff   inp_src cm     dc 0 ac {ac_in} sin(0 {a_p} {f_sig} 0 0 0)
Einn    inn_e   cm     cm inp_src {tie}
Vinn    inn_src inn_e  dc 0 ac {ac_inn} sin(0 {a_n} {f_sig} 0 0 -90)
Rinp    inp_src inp_r  1k
Vpinp   inp_r   inp    0
Rinn    inn_src inn_r  1k
Vpinn   inn_r   inn    0
Vprobe  zpin    z      0
Vz      z       0      dc {agnd} ac {ac_z} sin({agnd + 1.25 * cm} {a_z} {f_sig} 0 0 -56)
Cz      z       0      1.6p

.options method=gear reltol=1e-4
* KLU breaks .noise, so the older Sparse solver is selected
.options sparse
Hnoise  znoise  0      vprobe 1
.control
set num_threads=1
save i(vprobe) v(vdd) v(z) v(xdut.sink_in) v(xdut.sink_gate) v(xdut.sink_low)

*-------------------------------------------------------------------------------
* Sink tracking, systematic offset and headroom at codes 0, 32 and 63
*-------------------------------------------------------------------------------
* sink_track is sink_in less z, which sets the Vsd of source_b against that of
* source_a. offset is the current into z at zero input over gm, which is the
* systematic offset of out in the filter. The transients put the filter's
* waveforms at f0 on the cell for 100 mVpp at out (in1 71 mV, out 50 mV at
* -90 deg, z 75 mV at -56 deg, all peak), with the in1 common mode at both
* ends of its window and z 1.25 times as far off the analog ground. least_vds
* is the smallest Vds or Vsd of the copies, the level shift, the cascode and
* the output sink over both. The input sink is a diode and keeps its Vgs.
foreach bias_code 0 32 63
  alterparam code=$bias_code
  alterparam ac_in=1
  alterparam ac_z=0
  alterparam a_p=0
  alterparam a_n=0
  alterparam a_z=0
  alterparam cm=0
  reset
  dc vdiff -1m 1m 1m
  let sink_track_mv = 1e3 * (v(xdut.sink_in)[1] - v(z)[1])
  let offset_mv = 1e3 * i(vprobe)[1] * 2m / (i(vprobe)[2] - i(vprobe)[0])
  echo "sink_track_mv_code$bias_code = $&sink_track_mv"
  echo "offset_mv_code$bias_code = $&offset_mv"
  set least = 1e4
  foreach common -20m 20m
    alterparam a_p=71m
    alterparam a_n=50m
    alterparam a_z=75m
    alterparam cm=$common
    set name = sink_track_f0_cm_high_mv_code
    if $common < 0
      set name = sink_track_f0_cm_low_mv_code
    end
    reset
    tran 0.2n 400n 200n 0.2n
    let vds = v(vdd) - v(z)
    let others = v(vdd) - v(xdut.sink_in)
    let vds = vds * (vds le others) + others * (vds gt others)
    let others = v(xdut.sink_in) - v(xdut.sink_gate)
    let vds = vds * (vds le others) + others * (vds gt others)
    let others = v(z) - v(xdut.sink_low)
    let vds = vds * (vds le others) + others * (vds gt others)
    let others = v(xdut.sink_low)
    let vds = vds * (vds le others) + others * (vds gt others)
    let low = 1e3 * vecmin(vds)
    if low < $least
      set least = "$&low"
    end
    let track_signal = mean(v(xdut.sink_in) - v(z)) * 1e3
    echo "$name$bias_code = $&track_signal"
  end
  echo "least_vds_mv_code$bias_code = $least"
end

*-------------------------------------------------------------------------------
* gm and g_z at codes 0, 32 and 63
*-------------------------------------------------------------------------------
* Both are the real part at 1 kHz, where the 1.6 pF on z draws no real current.
* The sweep ends at 10 MHz, where the lag of gm is read as one pole, from the
* fall in magnitude, and a delay for the rest of the phase. Both grow as I_B
* falls, because the mirror poles move with the current.
foreach bias_code 0 32 63
  alterparam code=$bias_code
  alterparam ac_in=1
  alterparam ac_z=0
  reset
  ac dec 1 1k 10Meg
  let top = length(frequency) - 1
  let gm_us = 1e6 * real(i(vprobe)[0])
  let ib_ua = 1e6 * @ib[dc]
  let gm_10m = i(vprobe)[top] / (v(inp)[top] - v(inn)[top])
  let gm_1k = i(vprobe)[0] / (v(inp)[0] - v(inn)[0])
  let ratio = abs(gm_10m) / abs(gm_1k)
  let lag = -ph(gm_10m / gm_1k)
  let pole_rad = 0
  if ratio < 1
    let pole_rad = sqrt(1 / ratio^2 - 1)
  end
  let gm_pole_ns = pole_rad / (2 * pi * 10Meg) * 1e9
  let gm_delay_ns = (lag - atan(pole_rad)) / (2 * pi * 10Meg) * 1e9
  echo "gm_us_code$bias_code = $&gm_us"
  echo "ib_ua_code$bias_code = $&ib_ua"
  echo "gm_pole_ns_code$bias_code = $&gm_pole_ns"
  echo "gm_delay_ns_code$bias_code = $&gm_delay_ns"
  alterparam ac_in=0
  alterparam ac_z=1
  reset
  ac lin 1 1k 1k
  let gz_us = -1e6 * real(i(vprobe))
  echo "gz_us_code$bias_code = $&gz_us"
end

*-------------------------------------------------------------------------------
* Capacitances at 10 MHz, code 32
*-------------------------------------------------------------------------------
* cz is the capacitance that the cell puts on z. cinn is the capacitance at
* inn with inp quiet, and ccouple the part of it that returns through inp,
* read as the current into inn per volt on inp.
alterparam code=32
alterparam ac_in=1
alterparam ac_z=0
reset
ac lin 1 10Meg 10Meg
let ccouple_ff = -imag(i(vpinn) / v(inp)) / (2 * pi * 10Meg) * 1e15
echo "ccouple_ff = $&ccouple_ff"
alterparam ac_in=0
alterparam ac_inn=1
reset
ac lin 1 10Meg 10Meg
let cinn_ff = imag(i(vpinn) / v(inn)) / (2 * pi * 10Meg) * 1e15
echo "cinn_ff = $&cinn_ff"
alterparam ac_inn=0
alterparam ac_z=1
reset
ac lin 1 10Meg 10Meg
let cz_ff = -imag(i(vprobe) / v(z)) / (2 * pi * 10Meg) * 1e15
echo "cz_ff = $&cz_ff"

*-------------------------------------------------------------------------------
* Differential transfer at code 32
*-------------------------------------------------------------------------------
* Vdiff is half the differential input. The sweep has an odd number of points,
* so its middle point is zero input. It reaches +/-300 mV because the 10% point
* lies beyond 150 mV at 85 C.
alterparam code=32
alterparam tie=1
alterparam ac_in=0
reset
dc vdiff -150m 150m 0.25m
let vd_mv = 2e3 * v(inp_src, cm)
let iz    = i(vprobe)
let gm_vd = deriv(iz) / 2
let points = length(gm_vd)
let middle = floor(points / 2)
let gm_zero = gm_vd[middle]
let ratio = gm_vd / gm_zero

* 87 mV is an exact point of the 0.5 mV grid, so both sides are read directly
let offset = 174
let gm_87 = (gm_vd[middle + offset] + gm_vd[middle - offset]) / 2
let gm_drop_87mv_pct = 100 * (1 - gm_87 / gm_zero)
echo "gm_drop_87mv_pct = $&gm_drop_87mv_pct"

* Linear range: the smaller of the two sides, each interpolated between points
let edge = 0
let side = 1
let lin_range_mv = 1e3
while side > -2
  let k = middle
  let found = 0
  while found = 0
    let next = k + side
    if next < 0
      break
    end
    if next > points - 1
      break
    end
    if ratio[next] < 0.9
      let fraction = (ratio[k] - 0.9) / (ratio[k] - ratio[next])
      let edge = abs(vd_mv[k] + fraction * (vd_mv[next] - vd_mv[k]))
      let found = 1
    end
    let k = next
  end
  if found = 0
    echo "error: gm stays within 10% of its zero-input value over the sweep"
    quit 1
  end
  if edge < lin_range_mv
    let lin_range_mv = edge
  end
  let side = side - 2
end
echo "lin_range_mv = $&lin_range_mv"
*-------------------------------------------------------------------------------
* Third-order coefficient of the transfer at code 32
*-------------------------------------------------------------------------------
* iz = a0 + a1 vd + a3 vd^3 + a5 vd^5 fitted by least squares over |vd| up to
* 100 mV, in u = vd / 100 mV to keep the normal equations well scaled. Even
* terms are orthogonal to odd ones on the symmetric grid, so only a0 is kept.
let fit_span = 0.1
let u = vd_mv / (1e3 * fit_span)
let inside = abs(u) le 1.0001
let uw = u * inside
let yw = (iz - mean(iz)) * inside
let s2 = mean(uw^2)
let s4 = mean(uw^4)
let s6 = mean(uw^6)
let s8 = mean(uw^8)
let s10 = mean(uw^10)
let r1 = mean(uw * yw)
let r3 = mean(uw^3 * yw)
let r5 = mean(uw^5 * yw)
let det = s2 * (s6 * s10 - s8 * s8) - s4 * (s4 * s10 - s8 * s6) + s6 * (s4 * s8 - s6 * s6)
let c1 = (r1 * (s6 * s10 - s8 * s8) - s4 * (r3 * s10 - s8 * r5) + s6 * (r3 * s8 - s6 * r5)) / det
let c3 = (s2 * (r3 * s10 - r5 * s8) - r1 * (s4 * s10 - s8 * s6) + s6 * (s4 * r5 - r3 * s6)) / det
let gm_fit_a1_us = 1e6 * c1 / fit_span
let gm_fit_a3_ua_v3 = 1e6 * c3 / fit_span^3
echo "gm_fit_a1_us = $&gm_fit_a1_us"
echo "gm_fit_a3_ua_v3 = $&gm_fit_a3_ua_v3"

*-------------------------------------------------------------------------------
* Output current noise at z, code 32
*-------------------------------------------------------------------------------
* Hnoise turns the current through vprobe into volts, 1 V per A. The 1 kOhm
* gate resistors are shorted first, so that only the cell's own noise is read.
alterparam tie=0
alterparam ac_in=1
reset
alter rinp = 1m
alter rinn = 1m
noise v(znoise) vdiff dec 10 10k 10Meg
setplot previous
let in_z_pa_10k = 1e12 * onoise_spectrum[0]
let in_z_pa_100k = 1e12 * onoise_spectrum[10]
let in_z_pa_1m = 1e12 * onoise_spectrum[20]
let in_z_pa_10m = 1e12 * onoise_spectrum[30]
if in_z_pa_10k > 0 & in_z_pa_100k > 0 & in_z_pa_1m > 0 & in_z_pa_10m > 0
  echo "in_z_pa_10k = $&in_z_pa_10k"
  echo "in_z_pa_100k = $&in_z_pa_100k"
  echo "in_z_pa_1m = $&in_z_pa_1m"
  echo "in_z_pa_10m = $&in_z_pa_10m"
else
  echo "error: the gm_cell noise density is not positive"
end
.endc
.end
