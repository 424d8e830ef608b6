* thd_dda_share.sp  THD of the filter with an ideal transconductor
*-------------------------------------------------------------------------------
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k

* gm = (2 pi 10 MHz)^2 C1 C2 R1 for C1 3.0 pF, C2 3.2 pF and R1 4.1 kOhm,
* so the ideal filter sits at 10 MHz in the high range at nominal R and C
.param gm_ideal=155u

* The gm_cell is replaced by a linear VCCS, so only the dda distorts.  The real
* gm_cell still runs, its output held at n, because it loads the bias DAC.
* Rz stands for the gm_cell's output conductance at code 32 (2.7 to 4.9 uS).
* Without it z has no DC path, and the operating point ends far outside
* the supplies.
* Bclamp gives z the real cell's compliance, 0.1 V inside either rail, and
* carries no current between. Without it the operating point at fast,
* rc_slow_hot and rc_fast_cold latched with z near -10 V, where the z
* devices' gate-drain leakage held stage1 low and out near 1.2 V.
.subckt vddda inp inn z n p w ib_gm ib_dda vdd vss
Ggm     vss  z    inp inn {gm_ideal}
Rz      z    n    300k
Bclamp  z    vss  i = 1m * (max(v(z, vss) - v(vdd, vss) + 0.1, 0) - max(0.1 - v(z, vss), 0))
Xgm     n n z_dummy ib_gm vdd vss               gm_cell
Vdummy  z_dummy n 0
Xdda    z n p w w ib_dda vdd vss                dda
.ends vddda

.include bench/fixture.spice
.include bench/thd_tones.spice
.end
