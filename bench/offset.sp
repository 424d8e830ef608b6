* offset.sp  LP output offset of one mismatch sample
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

Vsupply vdd     0 {vdd}
Vin1    in1_src 0 {agnd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(in1_src)
tran 5n 3u
meas tran out_v avg v(out) from=2u to=3u
meas tran in_v avg v(in1_src) from=2u to=3u
let out_mv = (out_v - in_v) * 1e3
echo "out_mv = $&out_mv"
.endc
.end
