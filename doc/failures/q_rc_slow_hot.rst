====================================
Q near its upper limit at rc_slow_hot
====================================

Symptom
=======

The first trim run at rc_slow_hot gave q_high = 0.900 at the trimmed code,
2% under the specification's 0.919 (trim bench, schematic).

Cause
=====

The loop lag at 10 MHz is about 0.2 rad at typical, more than the 0.087 rad
that centred the RC part of Q at 0.66. At rc_slow_hot the RC part rises by
about 20% with rppd and cmim both at wcs.

Fix
===

R1 and the four R2 units were shortened from 33.8 um to 32.1 um, which
centres the RC part of Q at about 0.63. With the later triplet gm_cell, whose
larger PMOS mirror adds some lag, the sign-off run gives q_high of 0.755 at tt
and 0.885 at rc_slow_hot, and q_low of 0.531 at rc_fast_cold.
