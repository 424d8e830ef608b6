* thd_gm_share.sp  THD of the filter with an ideal voltage section
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k

* The voltage section is replaced by its ideal law, so only the gm_cell
* distorts.  The dda still runs as a follower of n on a dummy output, because
* it takes its share of the bias DAC's reference.
.subckt vddda inp inn z n p w ib_gm ib_dda vdd vss
Xgm     inp inn z ib_gm vdd vss                 gm_cell
Ew      w    vss  value={v(z) - v(n) + v(p)}
Xdda    n n n w_dummy w_dummy ib_dda vdd vss    dda
Cdummy  w_dummy vss 3p
.ends vddda

.include bench/fixture.spice
.include bench/thd_tones.spice
.end
