=================================
Offset from the gm_cell mirrors
=================================

Symptom
=======

The offset bench gives 3.96 mV sigma over the 30 samples of CI and 4.38 mV
over 200 samples (``make offset-record``) at tt, against the stretch row's
4 mV. The triplet's gm/I_B is about 5.7 / V, so 1% of current error in the
PMOS copies or the NMOS sink refers to about 1.7 mV at in1.

Attempts
========

Each trial changed one group of gm_cell devices and ran the offset bench
(30 samples, tt) and the trim bench at rc_slow_hot with ``signoff sim
--schematic`` on 2026-12-24, so every block was simulated from its schematic.
The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Trial
     - Offset sigma, tt
     - q_high, rc_slow_hot
   * - as built (PMOS 96u/0.5u, sink 12u/0.5u)
     - 4.50 mV
     - 0.870
   * - PMOS mirrors 144u/0.5u
     - 4.44 mV
     - 0.899
   * - PMOS mirrors 192u/0.5u
     - 4.40 mV
     - 0.931
   * - NMOS sink 17u/0.7u (twice the area)
     - 3.55 mV
     - 0.876
   * - NMOS sink 24u/1u (four times the area)
     - 2.86 mV
     - 0.885

Cause
=====

The NMOS sink, not the PMOS mirrors, dominates the offset. Its two devices
run near moderate inversion with 6 um2 of gate each, while the PMOS mirrors
already have 48 um2 each. Wider PMOS mirrors mostly add lag on the side nodes,
which raises Q at rc_slow_hot past the specification's 0.919.

Fix
===

The sink now runs in strong inversion (6u/1.5u in two fingers, W/L = 4),
where a given Vt error costs less current, and the tail mirror has twice
the area, because a mismatch between the outer tails is an input offset.
The offset bench over 200 fixed-seed samples at tt gives 2.92 mV on the
schematic (``signoff sim --samples 200`` on 2026-12-24). The trials on the
way are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Trial
     - Offset sigma, 200 samples, tt
   * - sink 8u/2u (W/L = 3), PMOS mirrors 96u/0.5u, sink input on the tails
     - 2.39 mV
   * - sink 6u/1.5u, PMOS mirrors 96u/0.35u, sink input on a follower of z
     - 2.95 mV
   * - the same with PMOS mirrors 72u/0.3u
     - 3.16 mV
   * - sink 6u/1.5u, PMOS mirrors 96u/0.35u, tails of twice the area
     - 2.82 mV
   * - the same with PMOS mirrors 96u/0.3u (as built)
     - 2.92 mV
