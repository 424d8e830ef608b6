===================================
dda phase margin at rc_fast_cold
===================================

Symptom
=======

The loop bench gave 57.1 degrees at rc_fast_cold on the schematic, which
leaves 2 degrees for the layout against the specification's 55.

Cause
=====

The second pole is set by the stage1 node, which carries the gates of the
fourteen 13u/0.25u drive PMOS. Their gate area, not the Miller capacitor,
sets the pole.

Fix
===

The drive stage is 23 units of 8u/0.15u, with the sink unchanged at 15 units,
so its gate area falls by about 45% for the same current. The loop bench
gives 65.8 degrees at rc_fast_cold and 67.8 degrees at fast, with crossovers of
357 MHz and 227 MHz (schematic, 2026-12-24). A larger Miller capacitor was not
used, because the crossover at 85 C must stay high to keep Q at rc_slow_hot
under its limit.
