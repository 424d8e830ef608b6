*-------------------------------------------------------------------------------
* clutch_biquad.spice  single-VDDDA biquad with trim DAC and range bank
*-------------------------------------------------------------------------------
.subckt clutch_biquad in1 in2 in3 out range_low tune5 tune4 tune3 tune2 tune1 tune0
+ ibias vdd vss

*-------------------------------------------------------------------------------
* Active core and bias
*-------------------------------------------------------------------------------
* N beside P on in3, so V_W = V_Z and both dda pairs share one common mode
Xcore   in1 out z in3 in3 w ib_gm ib_dda vdd vss                    vddda
Xbias   ibias tune5 tune4 tune3 tune2 tune1 tune0 ib_gm ib_dda vdd vss  bias_dac
Xbank   out z in2 in3 range_low vdd vss                             range_bank

*-------------------------------------------------------------------------------
* R1 and R2
*-------------------------------------------------------------------------------
* R2 is four R1 units in series, so R2/R1 tracks and Q depends on R1 C1 alone
XR1     out  w    vss rppd w=2u l=31.45u b=0    $ 4.1 kOhm, RC part of Q at 0.62 for the lag
XR2a    out  r2a  vss rppd w=2u l=31.45u b=0    $ R2 = 16.4 kOhm, R2/(R1+R2) = 0.8
XR2b    r2a  r2b  vss rppd w=2u l=31.45u b=0
XR2c    r2b  r2c  vss rppd w=2u l=31.45u b=0
XR2d    r2c  in3  vss rppd w=2u l=31.45u b=0

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cw_out  out    vss  20f                        $ estimated wire load
Cw_z    z      vss  10f                        $ estimated wire load
Cw_w    w      vss  10f                        $ estimated wire load
Cw_ibgm ib_gm  vss  10f                        $ estimated wire load
Cw_ibdd ib_dda vss  10f                        $ estimated wire load
Cw_r2   r2b    vss  10f                        $ estimated wire load

.ends clutch_biquad
