* headroom.sp  pair, tail, copy and cascode voltages under a 100 mVpp output
*-------------------------------------------------------------------------------
.param code=63 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

* Code 63 carries the most current, so the pair sources sit lowest. The in1
* common mode is run at both ends of its 20 mV window: low for the tails,
* high for the mirror output at z. An AC run first sizes in1 for exactly
* 100 mVpp at out, because f0 at code 63 is well above 10 MHz.
Vsupply vdd     0 {vdd}
Vin1    in1_src 0 dc {agnd + cm} ac 1 sin({agnd + cm} {a_in} {f_in})
.param a_in=50m f_in=1Meg cm=-20m

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(out) v(in1_src) v(xdut.xfilter.z) v(xdut.xfilter.w)
+ v(xdut.xfilter.xcore.xgm.tail1) v(xdut.xfilter.xcore.xgm.tail2) v(xdut.xfilter.xcore.xgm.tail3)
+ v(xdut.xfilter.xcore.xgm.side_a) v(xdut.xfilter.xcore.xgm.side_b)
+ v(xdut.xfilter.xcore.xgm.sink_in) v(xdut.xfilter.xcore.xgm.sink_low)
+ v(xdut.xfilter.xcore.xdda.src_z) v(xdut.xfilter.xcore.xdda.src_n)
+ v(xdut.xfilter.xcore.xdda.src_p) v(xdut.xfilter.xcore.xdda.src_w)
+ v(xdut.xfilter.xcore.xdda.stage1) v(xdut.xfilter.xcore.xdda.mirror) v(xdut.xfilter.xcore.xdda.sink_mid)

* Systematic offset of out, no tone, at code 63 and at code 32
alterparam a_in=0
reset
tran 5n 3u
meas tran offset_out_v avg v(out) from=2u to=3u
meas tran offset_in_v avg v(in1_src) from=2u to=3u
let offset_63 = (offset_out_v - offset_in_v) * 1e3
echo "offset_code63_mv = $&offset_63"
alterparam code=32
reset
tran 5n 3u
meas tran offset_out_v avg v(out) from=2u to=3u
meas tran offset_in_v avg v(in1_src) from=2u to=3u
let offset_32 = (offset_out_v - offset_in_v) * 1e3
echo "offset_code32_mv = $&offset_32"
alterparam code=63
alterparam a_in=50m
reset

ac lin 10 1Meg 10Meg
let gain_1m  = mag(v(out)[0] / v(in1_src)[0])
let gain_10m = mag(v(out)[9] / v(in1_src)[9])
let a_1m     = 0.05 / gain_1m
let a_10m    = 0.05 / gain_10m
echo "gain_1mhz = $&gain_1m"
echo "gain_10mhz = $&gain_10m"
set amplitude_1m = "$&a_1m"
set amplitude_10m = "$&a_10m"

foreach case 1 2 3 4
  if $case = 1
    alterparam a_in=$amplitude_1m
  end
  if $case = 2
    alterparam cm=20m
  end
  if $case = 3
    alterparam cm=-20m
    alterparam a_in=$amplitude_10m
    alterparam f_in=10Meg
  end
  if $case = 4
    alterparam cm=20m
  end
  reset
  tran 1n 3u 1u 1n
  linearize
  let gm_tail1      = v(xdut.xfilter.xcore.xgm.tail1)
  let gm_tail2      = v(xdut.xfilter.xcore.xgm.tail2)
  let gm_tail3      = v(xdut.xfilter.xcore.xgm.tail3)
  let dda_tail_z    = v(xdut.xfilter.xcore.xdda.src_z)
  let dda_tail_n    = v(xdut.xfilter.xcore.xdda.src_n)
  let dda_tail_p    = v(xdut.xfilter.xcore.xdda.src_p)
  let dda_tail_w    = v(xdut.xfilter.xcore.xdda.src_w)
  let gm_a1         = v(xdut.xfilter.xcore.xgm.side_a) - gm_tail1
  let gm_a2         = v(xdut.xfilter.xcore.xgm.side_a) - gm_tail2
  let gm_b1         = v(xdut.xfilter.xcore.xgm.side_b) - gm_tail1
  let gm_b2         = v(xdut.xfilter.xcore.xgm.side_b) - gm_tail2
  let gm_a3         = v(xdut.xfilter.xcore.xgm.side_a) - gm_tail3
  let gm_b3         = v(xdut.xfilter.xcore.xgm.side_b) - gm_tail3
  let dda_z         = v(xdut.xfilter.xcore.xdda.stage1) - dda_tail_z
  let dda_n         = v(xdut.xfilter.xcore.xdda.mirror) - dda_tail_n
  let dda_p         = v(xdut.xfilter.xcore.xdda.stage1) - dda_tail_p
  let dda_w         = v(xdut.xfilter.xcore.xdda.mirror) - dda_tail_w
  let gm_source_a   = v(vdd) - v(xdut.xfilter.z)
  let gm_source_b   = v(vdd) - v(xdut.xfilter.xcore.xgm.sink_in)
  let gm_sink_out   = v(xdut.xfilter.xcore.xgm.sink_low)
  let gm_casc_out   = v(xdut.xfilter.z) - gm_sink_out
  let dda_drive     = v(vdd) - v(xdut.xfilter.w)
  let dda_sink      = v(xdut.xfilter.xcore.xdda.sink_mid)
  let dda_sink_casc = v(xdut.xfilter.w) - dda_sink
  wrdata headroom_{$case}.dat out gm_tail1 gm_tail2 gm_tail3
  + dda_tail_z dda_tail_n dda_tail_p dda_tail_w
  + gm_a1 gm_a2 gm_a3 gm_b1 gm_b2 gm_b3 dda_z dda_n dda_p dda_w
  + gm_source_a gm_source_b gm_sink_out gm_casc_out
  + dda_drive dda_sink dda_sink_casc
end
.endc
.end
