=====================================
clutch-biquad design review findings
=====================================

1 Review
========

The architecture was reviewed before any circuit was designed, by reviewers who had no
part in it and read only the specification and the architecture. They worked concrete
cases through it by hand, with no simulation, and reported only faults that
they could show with a failing case. A later read of the architecture and the
specification added case R1, again without simulation. The architecture was fixed for
every finding and no limit was eased. The first schematic was then rerun from a
clean clone at the five corners and at further crossings, with a stress run, and
its netlists were read; that review gave findings S1 to S8.

2 Findings
==========

Each finding is listed in the following table with its failing case, its
severity, the fix and the bench or run that covers it. The status column says
whether that bench runs today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, trimmed code, high range, 100 mVpp at out near f0. The gm pair
       sees about 87 mV peak, beyond the +/-63 mV of a bare weak-inversion
       pair, which gives about -34 dBc at 10 MHz and -35 dBc IM3 from two
       blockers.
     - high
     - gm_cell built as a multi-tanh triplet, outer pairs skewed 18:1, with
       gm = 5.7 / V x I_B at tt. The DAC reference rose to 15 uA.
     - thd bench records thd_f0_dbc and thd_f0_low_dbc at every corner.
       Two-tone IM3 of the model and of one transistor run at tt in
       make im3-record (doc/im3.rst).
   * - DR2
     - Loop bench with a single w port: a break outside the dda opens only
       the N tie and R1, so an unstable amplifier could pass.
     - medium
     - Separate w and w_sense ports on dda, tied in vddda. The loop bench
       breaks w between the second stage and its three loads.
     - loop bench, pm_high_deg and pm_low_deg at every corner.
   * - DR3
     - Fast corner with the nulling resistor at 1/gm2 of typical. The first
       stage node and the mirror doublet leave 53 to 55 degrees, and a long
       second stage gives 21 degrees.
     - medium
     - Near-minimum L in the second stage and first-stage mirror, nulling
       rppd near 1.3/gm2, second stage at about 150 uA, Cc not raised.
     - loop bench at every corner.
   * - DR4
     - rc_slow_hot, high range, trimmed. RC spread alone gives Q = 0.849 and
       the loop's excess phase lifts it to 0.90 to 0.98, above 0.919.
     - high
     - RC part of Q centred at 0.66. Voltage-section crossover kept at
       170 MHz or more at 85 C, gm_cell mirror pole high, 0.5 pF out load.
     - trim bench, q_high and q_low at every corner.
   * - DR5
     - Model f0 at fast and rc_slow_hot with an Early voltage of 4 V at Z:
       g_z moves f0 by 2.3% and the DC gain by 0.4 dB.
     - medium
     - Block bench for g_z with the range switch in place; the model carries
       g_z in w0, damping and DC gain.
     - lowpass bench (pass_high_db, pass_low_db) runs. The gm_cell block
       bench prints g_z at codes 0, 32 and 63, the model carries it, and
       the model bench compares f0 and Q with the filter (model_f0).
   * - DR6
     - rc_slow_hot, 1 MHz, 100 mVpp. The gm pair's sources rise as the
       threshold falls, leaving the in1 device under 50 mV of Vds at the
       signal peak. The tail row cannot see it.
     - high
     - PMOS mirror in weak inversion with short L. Every pair drain and
       mirror output budgeted at 150 mV or more at all corners.
     - thd bench at every corner. headroom bench records pair_vds_mv and
       mirror_vsd_mv beside tail_vds_mv.
   * - DR7
     - fast and rc_slow_hot, high range. The floating section plate follows
       Z and dips below ground, so the off switch conducts backwards and
       gives HD2 of -25 to -44 dBc.
     - high
     - A PMOS from each section's bottom plate to its top plate holds the
       plate at the node in the high range.
     - thd bench at fast and rc_slow_hot, from a settled start.
   * - DR8
     - Power up in the high range and switch to the low range. The section
       plate falls by 0.75 V and kicks out by about 0.56 V.
     - medium
     - The datasheet states the step and its settling time.
     - rangestep bench records step_mv and settle_us at every corner.
   * - DR9
     - range_low or a tune pin left open: a floating gate leaves the switch
       half on or moves f0 by up to 25%.
     - medium
     - Weak pin bias of 0.5 uA or less, so open pins give the high range at
       code 32.
     - pins bench records default_code, default_range_low and
       f0_default_mhz.
   * - R1
     - f0 read where LP crosses -90 degrees. An excess phase of 0.087 rad at
       10 MHz delays the LP response, so the -90 degree point lies near
       9.43 MHz. Trimming that reading to 10 MHz leaves the poles near
       10.6 MHz while the f0 row reads no error.
     - high
     - f0 and Q are those of the pole pair, fitted to LP with a free
       forward-path delay, in every bench. The model must use the same
       definition.
     - Unit tests of the extraction, including a biquad with 0.1 rad of
       added lag and one with an extra pole at 20 f0. The model bench fits
       model and filter with the same extraction.

3 Findings on the first schematic
=================================

The findings on the first schematic are listed in the following table in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - rc_fast_cold, 100 mVpp at out at 10 MHz. With n tied to w each dda
       pair carries half of z - p, and the two weak-inversion pairs cancel
       only while their tails match. THD at f0 -29.9 dBc (tt -35.4 dBc),
       against a budget of -45 dBc at every corner in both ranges.
     - high
     - Not fixed. Degenerated pairs on split tails reach -44.7 dBc but leave
       the z tail at 116 mV at slow, under the specification's 150 mV, and the
       gm_cell alone gives -44.2 dBc at slow. Three degenerations and a wider
       pair are recorded in the note on pair degeneration against tail
       headroom.
     - thd bench (thd_f0_dbc, thd_f0_low_dbc) at every corner, listed in
       signoff/pending.
   * - S2
     - slow, 1 MHz, 100 mVpp: THD -43.8 dBc on the schematic, while the row
       is judged on the extracted filter. Budget -50 dBc on the schematic.
     - high
     - Not met. The PMOS copy into z loses output resistance at the peak of
       z on a 1.08 V supply. Wider or longer mirrors gain at most 4 dB and
       add lag, which Q at rc_slow_hot cannot take (note on the gm_cell
       supply headroom).
     - thd bench (thd_dbc) at every corner on the extracted blocks, listed in
       signoff/pending.
   * - S3
     - rc_fast_cold: phase margin 57.1 degrees on the schematic, 2 degrees
       over the specification's 55 for the layout. Budget 60 degrees on the
       schematic.
     - medium
     - Second stage on 23 short PMOS units of 8u/0.15u, which cuts the
       stage1 gate area (note on the dda phase margin).
     - loop bench at every corner, with the drawn dda.
   * - S4
     - gm/I_B of the triplet is about 5.7 / V, so 1% of copy or sink
       mismatch refers to about 1.7 mV at in1. Offset sigma 4.52 mV against
       the stretch row's 4 mV.
     - medium
     - Not fixed in this revision. Trials show the NMOS sink dominates: four
       times its area gives 2.86 mV on the schematic for 0.015 more Q at
       rc_slow_hot, while wider PMOS mirrors barely help (note on offset from
       the gm_cell mirrors). A 200-sample record stands beside the 30 samples
       of CI.
     - offset bench (30 samples) in CI; ``make offset-record`` (200 samples).
   * - S5
     - slow, f0, in1 20 mV high: the PMOS copy into z keeps 117 mV of Vsd at
       the peak of z, against a budget of 150 mV.
     - medium
     - Not met. z peaks near 0.95 V on 1.08 V, and a weak-inversion device
       needs about 4 U_T (80 mV at -40 C) of Vdsat, so vdsat + 50 mV cannot be
       held either.
     - headroom bench (mirror_vsd_mv) at every corner, listed in
       signoff/pending.
   * - S6
     - The dda bias level shift was described as an RC filter; its 0.2 V drop
       follows the rppd corner and sets the sink cascode.
     - low
     - Comment corrected. The sink and its cascode Vds are recorded.
     - headroom bench (sink_vds_mv, sink_casc_vds_mv) at every corner.
   * - S7
     - ff, 1.32 V, -40 C, bcs: the low range trims at code 1 with 1.8% of
       reach below 2.5 MHz; ss, 1.08 V, 85 C, wcs: about 3% above 10 MHz once
       the gm_cell is drawn. Budget 3% at both ends in both ranges.
     - high
     - 20-unit DAC reference, 17-unit base leg, range sections 1.5% larger
       (note on trim reach at the bounding crossings).
     - ``make crossings``, trim sweeps at both crossings, recorded in
       the crossings record.
   * - S8
     - tt and slow: out follows in1 only over about 0.65 to 0.85 V, and THD at
       1 MHz reaches -40 dBc at 150 mVpp (tt) and 125 mVpp (slow).
     - medium
     - Recorded: THD against output amplitude and against the in1 common
       mode, at tt and slow.
     - ``make linearity``, recorded in the linearity record.
   * - S9
     - Stress run: start-up from 10 us and 1 ms supply ramps, a 0.4 V
       overdrive of in1, and a missing master current, which leaves a quiet
       filter with no second-order response.
     - medium
     - A start-up case and an overdrive case are kept as project rows.
       The missing master current is stated in the datasheet conditions.
     - startup bench (startup_us, recover_ns) at every corner.

4 Findings on the drawn filter and the revised voltage section
==============================================================

The drawn filter was rerun from a clean clone at the five corners and at six
further corners, with a stress run on the schematic, and its netlists,
benches, layout scripts and records were read. That review gave findings T1 to
T10. The revision of the voltage section that followed (N of the dda on in3,
C2 and its range section doubled) was then read against the specification and
the plan, without simulation, which gave findings V1 to V5. The findings that
this revision fixes are listed in the following table in the same form. T3,
T4 and T6 to T9 and V3 belong to later revisions and are listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With N on W the two dda pairs sit at different common modes and z
       carries 2.5 times out. THD at f0 -30.7 dBc at rc_fast_cold
       (extracted), about 125 mVpp of swing at -40 dBc at slow.
     - high
     - N on in3 beside P, so that W follows Z. C2 and its range section
       doubled, Cc halved with its nulling rppd re-placed, degenerated dda
       pairs on split tails (V1), the gm_cell sink re-biased (T2).
     - thd bench (thd_f0_high_dbc, thd_f0_low_dbc) at every corner on the
       extracted blocks; ``make linearity``.
   * - T2
     - slow, code 63: the gm_cell's sink input sits at 0.96 V against z at
       0.77 V, so the second PMOS copy keeps 120 mV of Vsd at DC and 89.5 mV
       at 10 MHz, and out carries +7.8 mV of systematic offset.
     - medium
     - The sink input is driven by an NMOS follower of z and one PMOS
       shift, so sink_in sits 12 to 45 mV above z at every corner and code.
       The sink runs in strong inversion with a cascoded output biased from
       a replica (note on the gm_cell sink level shift).
     - headroom bench (gm_source_b in mirror_vsd_mv, gm_sink_vds_mv,
       gm_casc_vds_mv, offset_code63_mv, offset_code32_mv) at every corner.
   * - T5
     - The triplet's two one-finger devices sat 0.36 um and 1.08 um off the
       array's centroid and half a row below it.
     - low
     - The odd one-finger and seven-finger devices placed on diagonals,
       point-symmetric about the array's true centre, when the gm_cell was
       redrawn for the new sink.
     - LVS of the drawn gm_cell; the layout script checks the placement.
   * - T10
     - The pole pair was fitted with a free delay over f0/4 to 2.5 f0. At tt,
       code 32, high range it read 11.12 MHz and Q 0.824 against a pair at
       11.34 MHz and Q 0.808, and at the extracted corners the trimmed code
       put the pair 2.3% to 5.6% above 10 MHz.
     - high
     - The dominant pair of a rational fit whose order follows the data,
       with parasitic poles, right-half-plane zeros and a feedthrough term,
       doublets dropped. Beside a near-critical pair the lowest order that
       fits within 2e-3 and holds at the next order is taken (note on the
       trim step beside a near-critical pair). The datasheet gives the
       -3 dB frequency and the peaking of each trimmed response.
     - Unit tests on analytic responses with parasitic poles, feedthrough,
       doublets, coarse grids and noise; trim bench (step_high, step_low) at
       every corner.
   * - V1
     - slow, high range, 250 mVpp out: each dda pair still carries 1.25
       times out, about 156 mV peak against 2 n U_T of 52 mV, which gives
       -33 to -36 dBc.
     - high
     - Each pair source-degenerated by a 3.6 kOhm rppd between split tails
       of about 46 uA, so it stays linear past 156 mV at slow.
     - thd_dda_share bench (ideal gm_cell) at every corner in
       ``make thd-shares``.
   * - V2
     - With k = 1 the doubled C2 cancels, so only the dda's share of the
       output noise grows, about fourfold, and degeneration raises it again.
     - low
     - The dda's noise budgeted with its degeneration against 200 uV rms.
     - noise bench (noise_uv) at every corner.
   * - V4
     - rc_fast_cold, 10 MHz: the gm_cell alone gave -47.0 dBc with an ideal
       voltage section, so a -45 dBc total needed the dda under -49 dBc.
     - medium
     - The budget is split, -50 dBc for each of the gm_cell (ideal voltage
       section) and the dda (ideal gm_cell) at every corner.
     - thd_gm_share and thd_dda_share benches in ``make thd-shares``.
   * - V5
     - Halving Cc at tt cost 14 degrees of margin, and rc_fast_cold, the
       worst corner, was not run.
     - medium
     - The nulling rppd re-placed near the crossover for the 0.11 pF Cc, and
       the second stage raised to about 210 uA. The margin was shown at
       rc_fast_cold on the schematic and extracted before the change was
       adopted.
     - loop bench (pm_high_deg, pm_low_deg) at every corner.

5 Status
========

The status of each finding is given in the following table. The figures come
from one run of ``signoff run`` on every configuration in signoff/ on
2026-12-25 (every row passed), with gm_cell, dda and bias_dac extracted from their layouts and the
range bank and resistors schematic with estimated wire loads, and are the worst
over the five corners unless a corner is named. The records named in the table
ran outside CI on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 8 52 12

   * - ID
     - Result
     - Status
   * - DR1
     - THD at 10 MHz and 100 mVpp is -46.4 dBc at slow and -47.5 dBc at
       rc_fast_cold, and -45.5 dBc in the low range at slow (see T1).
       Two-tone IM3 at tt on the schematic is -63.3 dBc in band and
       -41.9 dBc for blockers at 15 and 20 MHz (make im3-record); the model
       misses the blocker figure by about 17 dB (see T9).
     - met, IM3 listed
   * - DR2
     - The loop bench breaks w inside vddda: phase margin 60.5 to 67.8
       degrees.
     - met
   * - DR3
     - Phase margin at fast 60.8 degrees with the drawn dda.
     - met
   * - DR4
     - q_high 0.861 at rc_slow_hot, q_low 0.567 at rc_fast_cold. The
       voltage-section crossover is 186 MHz at rc_slow_hot.
     - met
   * - DR5
     - The pass gain is -0.026 to -0.055 dB, since g_z of the new gm_cell is
       about 1.0 to 1.3 uS at code 32. The model carries g_z, and the DC-gain
       record (made on the previous gm_cell and dda) placed
       it within 0.026 dB of the transistors.
     - met
   * - DR6
     - Least gm_cell and dda pair Vds 181 mV at slow, gm_cell copy Vsd
       201 mV at slow.
     - met
   * - DR7
     - THD at 1 MHz from a settled start is -61.8 dBc at slow, the worst
       corner.
     - met
   * - DR8
     - Step of 589 to 598 mV at out, settled to 1 mV within 0.50 to
       0.73 us.
     - recorded
   * - DR9
     - Open pins read code 32 and the high range at every corner; f0 is
       9.11 to 13.75 MHz.
     - met
   * - R1
     - f0 and Q are read from the dominant pole pair of a rational fit
       (T10), in every bench and in the model bench.
     - met
   * - S1
     - THD at f0 meets -45 dBc at every corner in both ranges (see T1).
     - met
   * - S2
     - THD at 1 MHz -61.8 dBc at slow on the extracted blocks.
     - met
   * - S3
     - Phase margin 60.5 degrees at rc_fast_cold with the drawn dda (64.9
       degrees on the schematic).
     - met
   * - S4
     - Offset sigma 3.64 mV over the 30 samples of CI, and 3.32 mV over 200
       fixed-seed samples with the drawn gm_cell (2.92 mV on the schematic),
       against the architecture's 3 mV.
     - open, listed
   * - S5
     - Least gm_cell copy Vsd 201 mV at slow and 234 mV at rc_slow_hot.
     - met
   * - S6
     - Least dda sink Vds 171 mV (rc_fast_cold) and cascode Vds 426 mV
       (rc_slow_hot).
     - met
   * - S7
     - Trim reach of 3.2% or more at both bounding crossings in both ranges
       on the drawn blocks (note on the trim reach at the slow crossing after
       section 7).
     - met
   * - S8
     - THD at 1 MHz stays under -40 dBc up to 300 mVpp at tt and slow, and
       under -56 dBc for in1 up to 60 mV either side of the analog ground
       (linearity record).
     - met
   * - S9
     - Start-up within 8.5 us of the start of a 10 us ramp (slow), recovery
       from the overdrive within 168 ns (rc_slow_hot).
     - met
   * - T1
     - THD at f0 -46.4 dBc (high range) and -45.5 dBc (low range) at slow,
       the worst corner; THD at 1 MHz -61.8 dBc at slow; at slow 1 MHz stays
       under -40 dBc up to 300 mVpp.
     - met
   * - T2
     - sink_in follows z within 12 to 45 mV (gm_cell block bench); systematic
       offset of out 1.2 to 1.9 mV at code 63 and 0.8 to 1.6 mV at code 32.
     - met
   * - T5
     - The drawn gm_cell matches its schematic with the odd fingers
       point-symmetric about the array's centre.
     - met
   * - T10
     - Unit tests of the extraction pass, near-critical cases with doublets
       included; largest step 2.56% (high) and 2.58% (low).
     - met
   * - V1
     - The dda's share of THD at f0 (ideal gm_cell) is -54.6 dBc or lower at
       every corner in both ranges, extracted (make thd-shares).
     - met
   * - V2
     - Output noise 165 uV rms at fast and 147 uV rms at tt, against
       200 uV rms.
     - met
   * - V4
     - The dda's share meets -50 dBc. The gm_cell's share is -48.2 dBc at
       rc_fast_cold and -48.3 dBc at slow in the high range and -46.8 dBc at
       slow in the low range, extracted, against -50 dBc (make thd-shares).
     - open, listed
   * - V5
     - Phase margin 64.9 degrees at rc_fast_cold on the schematic and
       60.5 degrees extracted.
     - met
