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
extraction now takes the lowest rational fit that fits within 2e-3 and whose
pair holds at the next order, which keeps the near-critical pair whole (note
on the trim step beside a near-critical pair). The trim bench on the extracted
dda then fits every code at fast, with a largest high-range step of 2.60%.
