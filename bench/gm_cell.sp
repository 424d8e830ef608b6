* gm_cell.sp  transconductance and output conductance of the gm_cell
*-------------------------------------------------------------------------------
.param code=32 tie=0 ac_in=1 ac_inn=0 ac_z=0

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
Vcm     cm      0      {agnd}
Vdiff   inp_src cm     dc 0 ac {ac_in}
Einn    inn_e   cm     cm inp_src {tie}
Vinn    inn_src inn_e  dc 0 ac {ac_inn}
Rinp    inp_src inp_r  1k
Vpinp   inp_r   inp    0
Rinn    inn_src inn_r  1k
Vpinn   inn_r   inn    0
Vprobe  zpin    z      0
Vz      z       0      dc {agnd} ac {ac_z}
Cz      z       0      1.6p

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vprobe)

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
.endc
.end
