* thd.sp  THD of a 100 mVpp LP output from a settled start
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.include netlist/vddda.spice
.include bench/fixture.spice
.include bench/thd_tones.spice
.end
