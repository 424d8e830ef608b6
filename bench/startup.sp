* startup.sp  power-up from a slow supply ramp, then a 0.4 V overdrive of in1
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

* The supply ramps over 10 us from zero. in1 is driven 0.4 V above the analog
* ground from 20 us to 22 us, which drives z and w into their rails.
Vsupply vdd     0 pwl(0 0 10u {vdd})
Vin1    in1_src 0 pwl(0 {agnd} 20u {agnd} 20.001u {agnd + 0.4} 22u {agnd + 0.4} 22.001u {agnd})

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(in1) i(vsupply)
tran 5n 26u 0 5n

* power-up, settling to 1 mV of the idle level, counted from the start of the ramp
meas tran v_idle avg v(out) from=19u to=20u
let deviation = abs(v(out) - v_idle)
meas tran t_ready when deviation=1m cross=last from=0 to=20u
let startup_us = t_ready * 1e6
echo "startup_us = $&startup_us"
meas tran supply_a avg i(vsupply) from=19u to=20u
let supply_ua = -supply_a * 1e6
echo "supply_ua = $&supply_ua"

* overdrive recovery to 1 mV of the idle level, counted from the release of in1
meas tran v_driven avg v(out) from=21.5u to=22u
let driven_mv = (v_driven - v_idle) * 1e3
echo "driven_mv = $&driven_mv"
meas tran t_back when deviation=1m cross=last from=22u to=26u
let recover_ns = (t_back - 22u) * 1e9
echo "recover_ns = $&recover_ns"
meas tran v_end avg v(out) from=25u to=26u
let shift_mv = (v_end - v_idle) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
