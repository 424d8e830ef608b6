==============================================
dda pair degeneration against tail headroom
==============================================

Symptom
=======

THD at 10 MHz with 100 mVpp at out is -30.7 dBc at rc_fast_cold (thd bench,
schematic), against the architecture's budget of -45 dBc. With n tied to w
each dda pair carries half of z - p, about 75 mV peak near f0.

Attempts
========

Each attempt split every pair onto two tails with an rppd between the
sources, doubled the pairs and tails to keep the current density, and ran the
thd, headroom and loop decks on a trial dda netlist at slow and rc_fast_cold
(schematic, 2026-12-24). The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Degeneration
     - THD at f0, rc_fast_cold
     - Least tail Vds, slow
     - Phase margin, rc_fast_cold
   * - none (common tail, as built)
     - -30.7 dBc
     - 164.6 mV
     - 65.8 deg
   * - 1.0 kOhm
     - -35.9 dBc
     - 143.1 mV
     - not run
   * - 2.1 kOhm
     - -39.5 dBc
     - 131.0 mV
     - not run
   * - 5.2 kOhm
     - -44.7 dBc
     - 116.2 mV
     - 67.0 deg
   * - 1.0 kOhm, pairs 1.5 times wider
     - -35.4 dBc
     - 154.0 mV
     - 32.2 deg

Cause
=====

A degenerated pair's source follows its own gate, so the z side's tail falls
with the trough of z instead of with the mean of z and n. At slow, with in1
20 mV low and 100 mVpp at f0, z reaches 0.55 V and the z device needs about
0.43 V of Vgs, which leaves the tail under the specification's 150 mV. Wider
pairs lower Vgs by only n U_T ln 2 per doubling and load stage1 and the mirror,
which takes the phase margin.

The dda is not the only source either. With an ideal voltage section in the
same thd deck, the gm_cell alone gives -47.0 dBc at f0 at rc_fast_cold and
-44.2 dBc at slow, where its PMOS copy runs out of Vsd (see the gm_cell supply
headroom note).

Fix
===

Degenerated pairs on split tails were adopted once n moved to in3 beside p,
which halves the excursion of z and raises its trough. Each side is 96 um
wide, so that the pairs run deeper in weak inversion, with 3.6 kOhm between
the sources. Schematic runs of the filter gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Bench and corner
   * - THD at f0, dda share (ideal gm_cell), high / low range
     - -57.8 / -62.7 dBc
     - thd_dda_share, slow
   * - THD at f0, whole filter, high / low range
     - -48.4 / -46.2 dBc
     - thd, slow
   * - THD at f0, whole filter, high / low range
     - -48.3 / -48.7 dBc
     - thd, rc_fast_cold
   * - THD at 1 MHz, whole filter
     - -56.0 dBc
     - thd, slow
   * - least dda tail Vds, 100 mVpp at 1 MHz and at f0
     - 169.6 mV
     - headroom, slow
   * - least dda pair Vds, same runs
     - 225.8 mV
     - headroom, slow
   * - phase margin, high range
     - 64.9 deg
     - loop, rc_fast_cold

The headroom bench still reads the old common tails, so the tail and pair
figures come from a copy of it that reads the four source nodes.
