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

None adopted. The common-tail pairs stay, because the tail Vds row of the
specification binds and the budget of -45 dBc at f0 is out of reach at slow
even with an ideal dda. The miss is listed in signoff/pending with its best
figure.
