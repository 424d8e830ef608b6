=================================
gm_cell supply headroom at slow
=================================

Symptom
=======

THD at 1 MHz with 100 mVpp at out is -44.3 dBc at slow (thd bench,
schematic), against the architecture's schematic budget of -50 dBc. The PMOS
copy into z keeps only about 114 mV of Vsd at the peak of z at slow (headroom
bench), against the architecture's 150 mV.

Cause
=====

z carries 2.5 times out at 1 MHz and 3 times near f0, around the analog
ground, so it peaks near 0.95 V on a 1.08 V supply with in1 20 mV high. Trial
runs of the thd deck at slow (schematic, 2026-12-24) located the loss.

.. list-table::
   :header-rows: 1

   * - Trial
     - THD at 1 MHz, slow
   * - as built
     - -44.3 dBc
   * - ideal voltage section
     - -45.6 dBc
   * - trial dda with 5.2 kOhm pair degeneration
     - -45.6 dBc
   * - ideal voltage section, gm_cell on a supply 0.3 V higher
     - -59.0 dBc
   * - PMOS mirrors 1.5 times wider
     - -46.8 dBc
   * - PMOS mirrors 2 times wider
     - -47.8 dBc
   * - PMOS mirrors 2.5 times wider
     - -48.6 dBc
   * - PMOS mirrors at L = 0.75 um
     - -46.9 dBc
   * - PMOS mirrors 2 times wider at L = 0.75 um
     - -48.7 dBc

The mirror trials ran with the degenerated trial dda, which is as good as an
ideal section in this deck. A DC sweep of z with the gm_cell alone at slow gave g_z = 4.9 uS at 0.75 V,
6.4 uS at 0.85 V and 7.9 uS at 0.90 V. The rising output conductance of the
PMOS copy at small Vsd is the distortion.

Fix
===

None adopted. The wider mirrors gain at most 3 dB and add gate capacitance on
the side nodes, whose lag raises Q at rc_slow_hot, which has about 3% left to
the specification's 0.919. The copy runs in weak inversion, where Vdsat is
about 4 U_T (80 mV at -40 C), so Vsd of vdsat + 50 mV at a peak Vsd of about
115 mV cannot be had at 1.08 V. The specification's -40 dBc is met with
about 4 dB to spare, and both budgets are listed in signoff/pending.
