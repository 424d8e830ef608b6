=============================
gm_cell excess phase at 10 MHz
=============================

Symptom
=======

With the mirrors of the output-conductance fix at L = 0.5 um to 1 um and the
input devices at L = 1 um, the transconductance lagged by 9.7 degrees at
10 MHz (AC run of the gm_cell schematic at tt, I_B = 16 uA, z held). Since the
lag adds to the voltage section's, it raises Q in the high range.

Cause
=====

Weak-inversion devices give little gm for their gate area. The side nodes
carry two or three PMOS gates and the sink input two NMOS gates, and path b
goes through two mirrors.

Fix
===

The input devices went to L = 0.5 um at half the width, the PMOS mirrors to
16 um by 0.5 um and the sink to 8 um by 0.5 um. The lag fell to 5.3 degrees at
the same gm within 10%.
