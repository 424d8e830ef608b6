* power.sp  supply power at mid code, high range
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

* idle current from a transient, because a failed operating point would
* silently turn into a transient one anyway
Vsupply vdd     0 pwl(0 0 1u {vdd})
Vin1    in1_src 0 {agnd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsupply) v(vdd)
tran 2n 6u
meas tran supply_a avg i(vsupply) from=5u to=6u
meas tran supply_v avg v(vdd) from=5u to=6u
let power_mw = -supply_a * supply_v * 1e3
echo "power_mw = $&power_mw"
.endc
.end
