* dda.sp  dda input gains, loop gain and excess delay
*-------------------------------------------------------------------------------
* The run switches w_sense and n with parameters. Closed: w_sense on w through
* 1 mOhm. Open: w_sense keeps the DC level of w through 1 GOhm, and 1 F holds it
* at the analog ground from 1 Hz up. n is driven through 1 kOhm, or tied to w
* for the delay and the odd fit.
.param r_src=1k ac_z=0 ac_n=0 r_sense=1m c_sense=1f r_n=1k r_nw=1e12

Xdut z n p w w_sense ib vdd 0 dda

*-------------------------------------------------------------------------------
* Supply and bias, the bias DAC's dda output
*-------------------------------------------------------------------------------
Vsupply vdd  0  {vdd}
Iib     vdd  ib {ibias}
Rib     vdd  ib 10Meg

*-------------------------------------------------------------------------------
* Inputs at the analog ground, through 1 kOhm
*-------------------------------------------------------------------------------
Vagnd   agnd 0    {agnd}
Vstep_z z_src agnd dc 0 ac {ac_z}
Vstep_n n_src agnd dc 0 ac {ac_n}
Vstep_p p_src agnd dc 0
Rz      z_src z_r {r_src}
Viz     z_r   z   0
Rn      n_src n   {r_n}
Rp      p_src p   {r_src}
Rnw     n     w   {r_nw}

Rsense  w       w_sense {r_sense}
Csense  w_sense agnd    {c_sense}

*-------------------------------------------------------------------------------
* Next stage: R1 into C1 at the analog ground, and the output load
*-------------------------------------------------------------------------------
XR1     w   c1   0   rppd     w=2u    l=31.45u b=0
XC1     c1  agnd     cap_cmim w=44.7u l=44.7u
Cload   w   0    0.5p

* KLU breaks .noise, so the older Sparse solver is selected
.options sparse

.control
set num_threads=1
set ran = 1

*-------------------------------------------------------------------------------
* Input gains, closed through w_sense, 10 mV steps about the analog ground
*-------------------------------------------------------------------------------
dc vstep_z -5m 5m 5m
let gain = (v(w)[2] - v(w)[0]) / 10m
set beta_z = "$&gain"
dc vstep_n -5m 5m 5m
let gain = -(v(w)[2] - v(w)[0]) / 10m
set beta_n = "$&gain"
dc vstep_p -5m 5m 5m
let gain = (v(w)[2] - v(w)[0]) / 10m
set beta_p = "$&gain"

*-------------------------------------------------------------------------------
* Loop gain A(s), w_sense held at the analog ground
*-------------------------------------------------------------------------------
* In the filter n sits on in3 beside p, so the voltage section closes through
* w_sense alone and its loop gain is A(s) itself. A(s) is taken from z - n into
* R1, C1 and 0.5 pF, and ugf_mhz is its crossover.
alterparam r_sense=1G
alterparam c_sense=1
alterparam ac_z=0.5
alterparam ac_n=-0.5
reset
ac dec 20 1 3G
let open_loop = v(w) / (v(z) - v(n))
let open_db = db(open_loop)
let gain = open_db[0]
set a0_db = "$&gain"
let ugf = -1
meas ac ugf when open_db=0 fall=1
if ugf lt 0
  set ran = 0
end
let gain = ugf / 1e6
set ugf_mhz = "$&gain"

*-------------------------------------------------------------------------------
* Excess delay of W/Z with n and w_sense on w
*-------------------------------------------------------------------------------
* W/Z is taken as a one-pole response at its own -3 dB frequency f3 times a
* pure delay, so delay_ns = -(phase(W/Z) + atan(f / f3)) / (2 pi f) at 10 MHz.
* cz is the capacitance at z, read through the zero-volt probe at 10 MHz.
alterparam r_sense=1m
alterparam c_sense=1f
alterparam r_n=1e12
alterparam r_nw=1m
alterparam ac_z=1
alterparam ac_n=0
reset
ac dec 40 100k 3G
let response = v(w) / v(z)
let response_db = db(response)
let response_rad = cph(response)
let corner_db = response_db[0] - 3.0103
let f3 = -1
let phase_10m = 1
meas ac f3 when response_db=corner_db fall=1
meas ac phase_10m find response_rad at=10Meg
let cz_in = imag(i(viz) / v(z)) / (2 * pi * frequency) * 1e15
let cz_10m = -1
meas ac cz_10m find cz_in at=10Meg
if cz_10m lt 0
  set ran = 0
end
if f3 lt 0
  set ran = 0
end
if phase_10m gt 0
  set ran = 0
end
let delay_ns = -(phase_10m + atan(10Meg / f3)) / (2 * pi * 10Meg) * 1e9
let f3_mhz = f3 / 1e6

if $ran = 1
  echo "beta_z = $beta_z"
  echo "beta_n = $beta_n"
  echo "beta_p = $beta_p"
  echo "a0_db = $a0_db"
  echo "ugf_mhz = $ugf_mhz"
  echo "delay_ns = $&delay_ns"
  echo "f3_mhz = $&f3_mhz"
  echo "cz_ff = $&cz_10m"
else
  echo "error: a measure of the dda bench did not run"
end
*-------------------------------------------------------------------------------
* Third-order coefficient of W against z, n and w_sense on w
*-------------------------------------------------------------------------------
* w = b0 + b1 vz + b3 vz^3 + b5 vz^5 fitted by least squares over |vz| up to
* 150 mV, the swing of z at 120 mVpp on out, in u = vz / 150 mV.
dc vstep_z -200m 200m 1m
let fit_span = 0.15
let vz = v(z) - v(agnd)
let u = vz / fit_span
let inside = abs(u) le 1.0001
let uw = u * inside
let yw = (v(w) - mean(v(w))) * inside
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
let w_fit_a1 = c1 / fit_span
let w_fit_a3_v2 = c3 / fit_span^3
echo "w_fit_a1 = $&w_fit_a1"
echo "w_fit_a3_v2 = $&w_fit_a3_v2"

*-------------------------------------------------------------------------------
* Input-referred noise at z, n and w_sense on w
*-------------------------------------------------------------------------------
* The 1 kOhm source resistors are shorted, so that only the dda's own noise is
* referred to z through W/Z.
alterparam r_src=1m
reset
noise v(w) vstep_z dec 10 10k 10Meg
setplot previous
let vn_z_nv_10k = 1e9 * inoise_spectrum[0]
let vn_z_nv_100k = 1e9 * inoise_spectrum[10]
let vn_z_nv_1m = 1e9 * inoise_spectrum[20]
let vn_z_nv_10m = 1e9 * inoise_spectrum[30]
if vn_z_nv_10k > 0 & vn_z_nv_100k > 0 & vn_z_nv_1m > 0 & vn_z_nv_10m > 0
  echo "vn_z_nv_10k = $&vn_z_nv_10k"
  echo "vn_z_nv_100k = $&vn_z_nv_100k"
  echo "vn_z_nv_1m = $&vn_z_nv_1m"
  echo "vn_z_nv_10m = $&vn_z_nv_10m"
else
  echo "error: the dda noise density is not positive"
end
.endc
.end
