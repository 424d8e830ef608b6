* pins.sp  default f0 with the range and tune pins open
*-------------------------------------------------------------------------------
* r_pin of 1 TOhm leaves every pin to its own weak bias
.param code=0 range=0 range_end=0 t_range=1 r_pin=1T
.include netlist/vddda.spice
.include bench/fixture.spice

Vsupply vdd     0 pwl(0 0 1u {vdd}) dc {vdd}
Vin1    in1_src 0 dc {agnd} ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(tune5) v(tune4) v(tune3) v(tune2) v(tune1) v(tune0) v(range_low) v(vdd) v(out) v(in1_src)
tran 10n 20u
meas tran supply find v(vdd) at=20u
meas tran b5 find v(tune5) at=20u
meas tran b4 find v(tune4) at=20u
meas tran b3 find v(tune3) at=20u
meas tran b2 find v(tune2) at=20u
meas tran b1 find v(tune1) at=20u
meas tran b0 find v(tune0) at=20u
meas tran range_v find v(range_low) at=20u
let half = supply / 2
let default_code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let default_range_low = range_v gt half
echo "default_code = $&default_code"
echo "default_range_low = $&default_range_low"

* f0 in that state, from the operating point with the pins still open
ac dec 20 100k 300Meg
let h = v(out) / v(in1_src)
wrdata pins_ac.dat h
.endc
.end
