* rangestep.sp  range change from high to low at 10 us
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=1 t_range=10u r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

Vsupply vdd     0 pwl(0 0 1u {vdd})
Vin1    in1_src 0 {agnd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
tran 2n 20u 0 2n
meas tran v_before find v(out) at=9.9u
meas tran v_final avg v(out) from=19u to=20u
meas tran v_low min v(out) from=10u to=20u
meas tran v_high max v(out) from=10u to=20u
let step_mv = 1e3 * max(abs(v_low - v_before), abs(v_high - v_before))
echo "step_mv = $&step_mv"

* settling to 1 mV of the final value, counted from the edge
let deviation = abs(v(out) - v_final)
meas tran t_last when deviation=1m cross=last
let settle_us = (t_last - 10u) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
