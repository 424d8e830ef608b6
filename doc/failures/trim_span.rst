======================================
Trim span short of 2:1 in f0
======================================

Symptom
=======

With the triplet gm_cell and a 21-unit base leg, the trim bench at tt gave an
f0 span of 7.45 to 13.46 MHz over the 64 codes, 1.81:1 instead of 2:1. The
corners need about 1.7:1 between rc_fast_cold and rc_slow_hot, so little
range was left at either end.

Cause
=====

gm per unit I_B falls from 6.2 / V at 15 uA to 4.8 / V at 60 uA (DC sweep of
the gm_cell at tt), because the input devices leave deep weak inversion at
the top codes.

Fix
===

The base leg was cut from 21 to 18 units, so I_B spans 4.5:1. The largest
step between codes rose to 2.67% at rc_fast_cold, under the specification's 3%,
and the trimmed codes run from 7 at rc_fast_cold to 45 at rc_slow_hot (sign-off
run of the schematic, 2026-12-24).
