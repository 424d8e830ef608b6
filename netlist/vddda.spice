*-------------------------------------------------------------------------------
* vddda.spice  VDDDA, transconductor plus voltage section
*-------------------------------------------------------------------------------
.subckt vddda inp inn z n p w ib_gm ib_dda vdd vss

* w_sense is tied to w here, so V_W = V_Z - V_N + V_P
Xgm     inp inn z ib_gm vdd vss            gm_cell
Xdda    z n p w w ib_dda vdd vss           dda

.ends vddda
