* psrr.sp  supply rejection to out, mid code, both ranges
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

* The tune and range pins are driven from ground-referred sources, so they do
* not follow the supply ripple, as a pad driver on its own supply would not.
Vsupply vdd     0 dc {vdd} ac 1
Vin1    in1_src 0 dc {agnd}

.control
set num_threads=1
save v(out) v(vdd)

*-------------------------------------------------------------------------------
* High range
*-------------------------------------------------------------------------------
ac dec 40 10k 1G
let psrr = db(v(out) / v(vdd))
meas ac psrr_high_100k_db find psrr at=100k
meas ac psrr_high_1m_db   find psrr at=1Meg
meas ac psrr_high_f0_db   find psrr at=10Meg
meas ac psrr_high_100m_db find psrr at=100Meg
let h = v(out) / v(vdd)
wrdata psrr_high.dat h
destroy all

*-------------------------------------------------------------------------------
* Low range
*-------------------------------------------------------------------------------
alterparam range=1
alterparam range_end=1
reset
ac dec 40 10k 1G
let psrr = db(v(out) / v(vdd))
meas ac psrr_low_100k_db find psrr at=100k
meas ac psrr_low_1m_db   find psrr at=1Meg
meas ac psrr_low_f0_db   find psrr at=2.5Meg
meas ac psrr_low_100m_db find psrr at=100Meg
let h = v(out) / v(vdd)
wrdata psrr_low.dat h
.endc
.end
