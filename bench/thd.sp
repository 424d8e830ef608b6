* thd.sp  THD of a 100 mVpp LP output from a settled start
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice

* in1 amplitude sized for 100 mVpp at out: gain 1 at 1 MHz, about Q at f0
Vsupply vdd     0 {vdd}
Vin1    in1_src 0 sin({agnd} {a_in} {f_in})
.param a_in=50m f_in=1Meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)

tran 0.5n 3u 1u 0.5n
linearize v(out)
wrdata thd_dbc.dat v(out)

alterparam a_in=71m
alterparam f_in=10Meg
reset
tran 0.2n 1.5u 0.5u 0.2n
linearize v(out)
wrdata thd_f0_dbc.dat v(out)

alterparam range=1
alterparam range_end=1
alterparam f_in=2.5Meg
reset
tran 0.5n 3u 1u 0.5n
linearize v(out)
wrdata thd_f0_low_dbc.dat v(out)
.endc
.end
