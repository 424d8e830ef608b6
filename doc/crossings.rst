.. Written by make crossings (python3 -m clutchbiquad.crossings); edits are
.. lost on the next run.

======================================
clutch-biquad leaf blocks at crossings
======================================

1 Runs
======

The five sign-off corners do not bound the design, so the shortest bench of
each leaf block was also run once at every crossing that the specification's
ranges allow, 40 crossings in all, outside CI. The run of 2026-12-25 used the
schematic netlists in netlist/, so no figure in this document is from an
extracted layout.

The crossings are every combination of the values in the following table.

=============================  ==================
quantity                       values
=============================  ==================
MOS process                    tt, ss, ff, sf, fs
supply                         1.08 V, 1.32 V
temperature                    -40 C, 85 C
rppd and cmim                  both wcs, both bcs
analog ground, master current  0.75 V, 10 uA
=============================  ==================

The benches in the following table ran with up to 4 ngspice runs at a time,
one thread each, in 3.1 minutes of wall time.

==========  ===================  ====  ======
block       bench                runs  failed
==========  ===================  ====  ======
bias_dac    bench/bias_dac.sp    40    0
range_bank  bench/range_bank.sp  40    0
gm_cell     bench/gm_cell.sp     40    0
dda         bench/dda.sp         40    0
==========  ===================  ====  ======

2 Block figures
===============

The lowest and highest value of every figure over the crossings that ran are
given in the following table, with the crossing where each occurs.

==========  ===============================  =========  ===================  =========  ===================
block       figure                           lowest     at                   highest    at
==========  ===============================  =========  ===================  =========  ===================
bias_dac    ib_ua_code0                      12.46      ss 1.08 V 85 C wcs   13.21      ff 1.32 V -40 C wcs
bias_dac    ib_ua_code32                     35.87      ss 1.08 V 85 C wcs   38.06      ff 1.32 V -40 C wcs
bias_dac    ib_ua_code63                     58.54      ss 1.08 V 85 C wcs   62.12      ff 1.32 V -40 C wcs
bias_dac    ib_span                          4.696      ff 1.08 V 85 C wcs   4.703      fs 1.32 V -40 C wcs
bias_dac    ib_step_max_pct                  5.87       ff 1.08 V 85 C wcs   5.881      fs 1.32 V 85 C wcs
bias_dac    ib_monotonic                     1          tt 1.08 V -40 C wcs  1          tt 1.08 V -40 C wcs
bias_dac    idda_ua                          10.22      ss 1.08 V 85 C wcs   10.86      ff 1.32 V -40 C bcs
range_bank  leak1_na                         -0.07076   ss 1.32 V 85 C wcs   0.2178     ff 1.08 V 85 C wcs
range_bank  leak2_na                         -0.07076   ss 1.32 V 85 C wcs   0.2178     ff 1.08 V 85 C wcs
range_bank  c1_high_pf                       2.142      ss 1.32 V -40 C bcs  2.491      ff 1.08 V 85 C wcs
range_bank  c1_low_pf                        11.25      ff 1.32 V -40 C bcs  13.74      ss 1.32 V 85 C wcs
range_bank  ratio1                           5.238      ff 1.08 V -40 C bcs  5.531      ss 1.32 V -40 C wcs
range_bank  r_switch1_ohm                    35.79      tt 1.32 V -40 C bcs  62.63      ss 1.08 V 85 C wcs
range_bank  c2_high_pf                       2.934      ss 1.32 V -40 C bcs  3.476      ff 1.08 V 85 C wcs
range_bank  c2_low_pf                        10.74      ff 1.32 V -40 C bcs  13.13      fs 1.08 V 85 C wcs
range_bank  ratio2                           3.656      ff 1.08 V -40 C bcs  3.782      ss 1.32 V -40 C wcs
range_bank  r_switch2_ohm                    35.79      tt 1.32 V -40 C bcs  62.66      ss 1.08 V 85 C wcs
gm_cell     sink_track_mv_code0              -25.91     sf 1.08 V 85 C wcs   86.53      fs 1.32 V -40 C wcs
gm_cell     offset_mv_code0                  -0.8103    sf 1.08 V 85 C wcs   1.645      fs 1.08 V 85 C wcs
gm_cell     sink_track_f0_cm_low_mv_code0    -24.2      sf 1.08 V 85 C wcs   86.5       fs 1.32 V -40 C wcs
gm_cell     sink_track_f0_cm_high_mv_code0   -31.77     sf 1.08 V 85 C wcs   80.21      fs 1.32 V -40 C wcs
gm_cell     least_vds_mv_code0               161.8      fs 1.08 V -40 C wcs  313.6      fs 1.32 V -40 C wcs
gm_cell     sink_track_mv_code32             -25.15     sf 1.08 V 85 C wcs   87.08      fs 1.32 V -40 C wcs
gm_cell     offset_mv_code32                 -0.2905    sf 1.08 V -40 C wcs  2.73       fs 1.08 V 85 C wcs
gm_cell     sink_track_f0_cm_low_mv_code32   -22.54     sf 1.08 V 85 C wcs   88.33      fs 1.32 V -40 C wcs
gm_cell     sink_track_f0_cm_high_mv_code32  -30.75     sf 1.08 V 85 C wcs   81.46      fs 1.32 V -40 C wcs
gm_cell     least_vds_mv_code32              164.1      fs 1.08 V -40 C wcs  308.6      ff 1.32 V 85 C wcs
gm_cell     sink_track_mv_code63             -26.04     sf 1.08 V 85 C wcs   86.76      fs 1.32 V -40 C wcs
gm_cell     offset_mv_code63                 -0.03956   sf 1.08 V -40 C wcs  3.32       fs 1.08 V 85 C wcs
gm_cell     sink_track_f0_cm_low_mv_code63   -22.86     sf 1.08 V 85 C wcs   88.51      fs 1.32 V -40 C wcs
gm_cell     sink_track_f0_cm_high_mv_code63  -31.63     sf 1.08 V 85 C wcs   81.27      fs 1.32 V -40 C wcs
gm_cell     least_vds_mv_code63              156.7      ss 1.32 V -40 C wcs  262.6      ff 1.32 V 85 C wcs
gm_cell     gm_us_code0                      68.82      ss 1.08 V 85 C wcs   110        ff 1.32 V -40 C wcs
gm_cell     ib_ua_code0                      12.75      tt 1.08 V -40 C wcs  12.75      tt 1.08 V -40 C wcs
gm_cell     gm_pole_ns_code0                 1.694      fs 1.32 V -40 C wcs  2.401      sf 1.08 V 85 C wcs
gm_cell     gm_delay_ns_code0                0.8465     ss 1.32 V -40 C wcs  1.197      fs 1.08 V 85 C wcs
gm_cell     gz_us_code0                      0.2526     fs 1.08 V 85 C wcs   0.5336     sf 1.08 V 85 C wcs
gm_cell     gm_us_code32                     164.4      ss 1.08 V 85 C wcs   271        ff 1.32 V -40 C wcs
gm_cell     ib_ua_code32                     36.75      tt 1.08 V -40 C wcs  36.75      tt 1.08 V -40 C wcs
gm_cell     gm_pole_ns_code32                0.9403     fs 1.32 V -40 C wcs  1.319      sf 1.08 V 85 C wcs
gm_cell     gm_delay_ns_code32               0.3944     ss 1.32 V -40 C wcs  0.5585     fs 1.08 V 85 C wcs
gm_cell     gz_us_code32                     0.6449     fs 1.08 V 85 C wcs   1.697      sf 1.08 V -40 C wcs
gm_cell     gm_us_code63                     241.7      ss 1.08 V 85 C wcs   400.3      ff 1.32 V -40 C wcs
gm_cell     ib_ua_code63                     60         tt 1.08 V -40 C wcs  60         tt 1.08 V -40 C wcs
gm_cell     gm_pole_ns_code63                0.7315     fs 1.32 V -40 C wcs  1.024      sf 1.08 V 85 C wcs
gm_cell     gm_delay_ns_code63               0.2894     ss 1.32 V -40 C wcs  0.406      fs 1.08 V 85 C wcs
gm_cell     gz_us_code63                     1.066      fs 1.08 V 85 C wcs   2.956      sf 1.08 V -40 C wcs
gm_cell     ccouple_ff                       21.42      ss 1.32 V 85 C wcs   27.28      ff 1.08 V -40 C wcs
gm_cell     cinn_ff                          124.8      ss 1.32 V 85 C wcs   137.8      ff 1.08 V -40 C wcs
gm_cell     cz_ff                            56.3       fs 1.32 V -40 C wcs  61.95      fs 1.08 V 85 C wcs
gm_cell     gm_drop_87mv_pct                 5.795      fs 1.08 V 85 C wcs   7.45       ss 1.32 V -40 C wcs
gm_cell     lin_range_mv                     100.6      ss 1.32 V -40 C wcs  165.9      tt 1.08 V 85 C wcs
gm_cell     gm_fit_a1_us                     164.1      ss 1.08 V 85 C wcs   268.4      ff 1.32 V -40 C wcs
gm_cell     gm_fit_a3_ua_v3                  -2764      ff 1.32 V -40 C wcs  -1053      fs 1.08 V 85 C wcs
gm_cell     in_z_pa_10k                      43.09      sf 1.08 V 85 C wcs   48.7       fs 1.32 V -40 C wcs
gm_cell     in_z_pa_100k                     15.17      sf 1.08 V -40 C wcs  16.83      fs 1.32 V -40 C wcs
gm_cell     in_z_pa_1m                       7.818      ss 1.08 V -40 C wcs  9.054      ff 1.32 V 85 C wcs
gm_cell     in_z_pa_10m                      6.639      ss 1.08 V -40 C wcs  7.946      ff 1.32 V 85 C wcs
dda         ugf                              1.559e+08  ff 1.08 V 85 C wcs   2.359e+08  ss 1.32 V -40 C bcs
dda         f3                               4.451e+08  ff 1.08 V 85 C wcs   6.218e+08  ss 1.32 V -40 C bcs
dda         phase_10m                        -0.03644   ff 1.08 V 85 C wcs   -0.02072   ss 1.32 V -40 C bcs
dda         cz_10m                           55.71      ss 1.32 V 85 C wcs   62.89      ff 1.08 V -40 C bcs
dda         beta_z                           0.9905     fs 1.08 V -40 C wcs  0.9998     ff 1.32 V 85 C bcs
dda         beta_n                           0.9873     fs 1.08 V 85 C wcs   0.994      ss 1.32 V -40 C bcs
dda         beta_p                           0.9905     fs 1.08 V -40 C wcs  0.9997     ff 1.32 V 85 C bcs
dda         a0_db                            37.78      fs 1.08 V 85 C wcs   44.52      ss 1.32 V -40 C bcs
dda         ugf_mhz                          155.9      ff 1.08 V 85 C wcs   235.8      ss 1.32 V -40 C bcs
dda         delay_ns                         0.07173    sf 1.32 V -40 C bcs  0.2254     fs 1.08 V 85 C wcs
dda         f3_mhz                           445.1      ff 1.08 V 85 C wcs   621.8      ss 1.32 V -40 C bcs
dda         cz_ff                            55.71      ss 1.32 V 85 C wcs   62.89      ff 1.08 V -40 C bcs
dda         w_fit_a1                         0.4978     ss 1.08 V -40 C wcs  0.5019     ff 1.32 V 85 C bcs
dda         w_fit_a3_v2                      -0.0432    ss 1.32 V -40 C wcs  -0.01489   fs 1.08 V -40 C wcs
dda         vn_z_nv_10k                      266        sf 1.32 V -40 C bcs  369.2      fs 1.08 V 85 C wcs
dda         vn_z_nv_100k                     87.36      sf 1.32 V -40 C bcs  121.7      fs 1.08 V 85 C wcs
dda         vn_z_nv_1m                       36.33      sf 1.32 V -40 C bcs  51.66      fs 1.08 V 85 C wcs
dda         vn_z_nv_10m                      26.24      sf 1.32 V -40 C bcs  38.13      fs 1.08 V 85 C wcs
==========  ===============================  =========  ===================  =========  ===================

3 Rows
======

Each row of a block's own sign-off configuration was held against every
crossing. The worst value, its crossing and the verdict are given in the
following table.

=========  ========================  =============  =====  ==================  =============
row        figure                    limit          worst  at                  verdict
=========  ========================  =============  =====  ==================  =============
ib_step    bias_dac.ib_step_max_pct  <= 6 %         5.881  fs 1.32 V 85 C wcs  met at all 40
gm_code32  gm_cell.gm_us_code32      142 to 300 uS  164.4  ss 1.08 V 85 C wcs  met at all 40
ugf        dda.ugf_mhz               >= 85 MHz      155.9  ff 1.08 V 85 C wcs  met at all 40
=========  ========================  =============  =====  ==================  =============

No block configuration in signoff/ holds a row for range_bank, so those
figures are recorded and not judged.

4 Trim reach
============

The trim sweep of all 64 codes in both ranges ran at the two crossings that
bound the untrimmed f0. The reach is how far f0 passes the target at the far
end of the codes, below it at code 0 at the fast end and above it at code 63
at the slow end. The budget is 3% at both ends in both ranges, and the results
are given in the following table.

====  ===================  =====  ====  =======  =========  ==========  =======  =======
end   crossing             range  code  error %  f0(0) MHz  f0(63) MHz  reach %  verdict
====  ===================  =====  ====  =======  =========  ==========  =======  =======
fast  ff 1.32 V -40 C bcs  high   3     0.09     9.306      17.827      6.9      met
fast  ff 1.32 V -40 C bcs  low    1     0.53     2.424      4.638       3.0      met
slow  ss 1.08 V 85 C wcs   high   52    0.22     5.602      10.566      5.7      met
slow  ss 1.08 V 85 C wcs   low    56    0.15     1.374      2.587       3.5      met
====  ===================  =====  ====  =======  =========  ==========  =======  =======

The error is that of f0 at the trimmed code, against 10 MHz in the high range
and 2.5 MHz in the low range.

5 Failures
==========

Every run ended with all of its figures, every figure held its row, and the
trim reach met its budget.
