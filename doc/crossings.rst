.. Written by make crossings (python3 -m clutchbiquad.crossings); edits are
.. lost on the next run.

======================================
clutch-biquad leaf blocks at crossings
======================================

1 Runs
======

The five sign-off corners do not bound the design, so the shortest bench of
each leaf block was also run once at every crossing that the specification's
ranges allow, 40 crossings in all, outside CI. The run of 2026-12-24 used the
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
one thread each, in 2.2 minutes of wall time.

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

==========  ================  =========  ===================  =========  ===================
block       figure            lowest     at                   highest    at
==========  ================  =========  ===================  =========  ===================
bias_dac    ib_ua_code0       12.46      ss 1.08 V 85 C wcs   13.21      ff 1.32 V -40 C wcs
bias_dac    ib_ua_code32      35.87      ss 1.08 V 85 C wcs   38.06      ff 1.32 V -40 C wcs
bias_dac    ib_ua_code63      58.54      ss 1.08 V 85 C wcs   62.12      ff 1.32 V -40 C wcs
bias_dac    ib_span           4.696      ff 1.08 V 85 C wcs   4.703      fs 1.32 V -40 C wcs
bias_dac    ib_step_max_pct   5.87       ff 1.08 V 85 C wcs   5.881      fs 1.32 V 85 C wcs
bias_dac    ib_monotonic      1          tt 1.08 V -40 C wcs  1          tt 1.08 V -40 C wcs
bias_dac    idda_ua           10.22      ss 1.08 V 85 C wcs   10.86      ff 1.32 V -40 C bcs
range_bank  leak1_na          -0.006179  ss 1.32 V 85 C wcs   0.05823    ff 1.08 V 85 C wcs
range_bank  leak2_na          -0.007684  ss 1.32 V 85 C wcs   0.04017    ff 1.08 V 85 C wcs
range_bank  c1_high_pf        2.202      ss 1.32 V -40 C bcs  2.591      ff 1.08 V 85 C wcs
range_bank  c1_low_pf         10.39      ss 1.08 V -40 C bcs  12.7       tt 1.32 V 85 C wcs
range_bank  ratio1            4.7        ff 1.08 V 85 C bcs   4.913      ss 1.32 V -40 C wcs
range_bank  r_switch1_ohm     35.82      tt 1.32 V -40 C bcs  62.68      ss 1.08 V 85 C wcs
range_bank  c2_high_pf        1.331      ss 1.32 V -40 C bcs  1.574      ff 1.08 V 85 C wcs
range_bank  c2_low_pf         5.718      sf 1.08 V -40 C bcs  6.986      ss 1.32 V 85 C wcs
range_bank  ratio2            4.272      ff 1.08 V 85 C bcs   4.454      ss 1.32 V -40 C wcs
range_bank  r_switch2_ohm     71.67      tt 1.32 V -40 C bcs  125.4      ss 1.08 V 85 C wcs
gm_cell     gm_us_code0       67.56      ss 1.08 V 85 C wcs   107.3      ff 1.32 V -40 C wcs
gm_cell     gz_us_code0       0.9324     ss 1.32 V 85 C wcs   1.668      ff 1.08 V -40 C wcs
gm_cell     gm_us_code32      155.7      ss 1.08 V 85 C wcs   254.8      ff 1.32 V -40 C wcs
gm_cell     gz_us_code32      2.566      ss 1.32 V 85 C wcs   5.311      ff 1.08 V -40 C wcs
gm_cell     gm_us_code63      224.7      ss 1.08 V 85 C wcs   374        ff 1.32 V -40 C wcs
gm_cell     gz_us_code63      4.166      ss 1.32 V 85 C wcs   8.873      ff 1.08 V -40 C wcs
gm_cell     gm_drop_87mv_pct  4.861      fs 1.08 V 85 C wcs   6.656      ss 1.32 V -40 C wcs
gm_cell     lin_range_mv      96.26      ss 1.08 V -40 C wcs  170        ff 1.08 V 85 C wcs
dda         ugf               9.301e+07  fs 1.08 V 85 C wcs   1.695e+08  ss 1.32 V -40 C bcs
dda         f3                3.476e+08  ff 1.08 V 85 C bcs   6.091e+08  ss 1.32 V -40 C wcs
dda         phase_10m         -0.05569   fs 1.08 V 85 C wcs   -0.028     ss 1.32 V -40 C bcs
dda         beta_z            0.9936     fs 1.08 V -40 C wcs  1          ff 1.32 V 85 C bcs
dda         beta_n            0.988      fs 1.08 V 85 C bcs   0.9954     ss 1.32 V -40 C wcs
dda         beta_p            0.9934     fs 1.08 V -40 C wcs  0.9996     ff 1.32 V 85 C bcs
dda         a0_db             39.58      fs 1.08 V 85 C bcs   48.4       sf 1.32 V -40 C wcs
dda         ugf_mhz           93.01      fs 1.08 V 85 C wcs   169.5      ss 1.32 V -40 C bcs
dda         delay_ns          0.1715     ss 1.32 V -40 C bcs  0.4468     fs 1.08 V 85 C wcs
==========  ================  =========  ===================  =========  ===================

3 Rows
======

Each row of a block's own sign-off configuration was held against every
crossing. The worst value, its crossing and the verdict are given in the
following table.

=========  ========================  =============  =====  ==================  =============
row        figure                    limit          worst  at                  verdict
=========  ========================  =============  =====  ==================  =============
ib_step    bias_dac.ib_step_max_pct  <= 6 %         5.881  fs 1.32 V 85 C wcs  met at all 40
gm_code32  gm_cell.gm_us_code32      142 to 300 uS  155.7  ss 1.08 V 85 C wcs  met at all 40
ugf        dda.ugf_mhz               >= 85 MHz      93.01  fs 1.08 V 85 C wcs  met at all 40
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
fast  ff 1.32 V -40 C bcs  high   4     0.72     9.125      17.831      8.8      met
fast  ff 1.32 V -40 C bcs  low    1     0.80     2.417      4.639       3.3      met
slow  ss 1.08 V 85 C wcs   high   50    0.03     5.564      10.688      6.9      met
slow  ss 1.08 V 85 C wcs   low    54    0.23     1.390      2.620       4.8      met
====  ===================  =====  ====  =======  =========  ==========  =======  =======

The error is that of f0 at the trimmed code, against 10 MHz in the high range
and 2.5 MHz in the low range.

5 Failures
==========

Every run ended with all of its figures, every figure held its row, and the
trim reach met its budget.
