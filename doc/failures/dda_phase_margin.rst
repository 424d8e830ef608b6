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

The drive stage is 36 units of 8u/0.15u, with the sink unchanged at 15 units,
so its gate area falls by about 15% for the same current. With 23 units the
loop bench gave 65.8 degrees at rc_fast_cold on the schematic, but the short
devices need more Vsg than the 0.25 um mirror, which pulled stage1 down and
left the (z, n) pair 133 mV of Vds at slow against the architecture's 150 mV.
36 units give 151.5 mV there, and with the drawn dda the loop bench gives
60.5 degrees at rc_fast_cold and a crossover of 187 MHz at rc_slow_hot
(signoff sim of the loop and headroom benches, 2026-12-24). A larger Miller
capacitor was not used, because the crossover at 85 C must stay high to keep
Q at rc_slow_hot under its limit.
