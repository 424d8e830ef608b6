==================================
THD at f0 limited by the dda tails
==================================

Symptom
=======

The thd bench gives -35.4 dBc at 10 MHz and tt with 100 mVpp at out, and
-29.9 dBc at rc_fast_cold, against the architecture's budget of -45 dBc.
THD at 1 MHz is -43.8 dBc at slow, which meets the specification's -40 dBc
with little margin.

Cause
=====

Debug runs of the tt thd deck swapped one part at a time. An ideal gm gave
-35.4 dBc, an ideal dda -52.9 dBc, and ideal current sources for the two dda
tails -44.6 dBc; a 50 kOhm resistor beside those ideal sources brought back
-36.0 dBc. The dda pairs run in weak inversion and see about 75 mV of
differential swing, so they are far from linear and rely on the two pairs
cancelling. The (z, n) tail node follows a common mode of about 3/4 of z while
the (p, w) tail barely moves, and the short-L tails change current with their
Vds.

Fix
===

A cascode tail does not fit under the slow corner's 165 mV. Degenerated pairs
on split tails first cost tail headroom with the signal applied, and were
adopted once n moved to in3 beside p. The thd bench now gives -54.2 dBc at
10 MHz and tt, and -48.3 dBc at rc_fast_cold (schematic). The note on pair
degeneration against tail headroom holds the other figures.
