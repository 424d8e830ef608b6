=========================================
Q at rc_slow_hot after the z follower
=========================================

Symptom
=======

With sink_in on a follower of z, the trim bench gave q_high = 0.907 at
rc_slow_hot on the schematic, against 0.893 for the previous gm_cell and the
specification's 0.919.

Cause
=====

The same gm_cell with the follower's gate held at 0.75 V gave 0.881. The
output conductance of the copies damped the loop, and cancelling it takes
about 2.9% of damping away. Lag in the gm_cell adds to Q as well, about
0.017 for each degree at 10 MHz.

Fix
===

The PMOS mirrors run at L = 0.3 um instead of 0.5 um, which moves the pole
of the side nodes up, and the tail mirror is twice the area, which raises
gm by about 5% at the same code. The lag of gm at 10 MHz and code 32 is
6.6 degrees at rc_slow_hot (7.9 degrees before), and the trim bench gives
q_high = 0.895 there.
