=======================================================
Trim search at fast finds no pole pair at codes 3 and 4
=======================================================

Symptom
=======

With the degenerated dda, the noise bench stopped at fast before its noise
run (schematic). Its own trim search reported that no rational fit gives a
stable low-pass pole pair in the high range at code 3. A sweep of codes 0 to
7 at fast failed at codes 3 and 4 and fitted every other code. The trim bench
runs the same search over all 64 codes, so it stops at fast as well.

Cause
=====

At fast the low codes sit near critical damping, with Q between 0.46 and
0.52. The response at codes 3 and 4 is fitted to within the misfit floor only
by orders 7 to 10, and each of those fits splits the dominant pair into two
real poles whose weights leave no pair to report. The dda before the
degeneration gave Q 0.507 at code 3, where the fits still held a complex pair.
The response itself is a sound low-pass at these codes, with a DC gain of
0.984 and no peaking, and the neighbouring codes fit to Q 0.495 and 0.521.

Fix
===

None in the dda, whose loop and THD figures meet their budgets at fast. The
extraction must take two real poles of similar weight as the dominant pair
near Q = 0.5. Until it does, the noise figure at fast was taken with the
bench's own noise deck at code 16, the code nearest 10 MHz among the codes
that fit, which gave 163 uV rms.
