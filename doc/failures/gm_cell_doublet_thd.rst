=====================================
Doublet gm_cell too narrow for DR1
=====================================

Symptom
=======

The first gm_cell was a multi-tanh doublet, pairs skewed 4:1, with
gm = 10 / V x I_B. The thd bench gave -32 dBc at 10 MHz and tt with about 115 mVpp at out, and a
tanh calculation of the doublet alone gave -28 dBc for the 87 mV peak that the
pair sees at f0. Its linear range is about twice a bare pair's, not three
times, and I_base had been halved to 7.5 uA to suit its higher gm.

Cause
=====

A doublet flattens gm only to about +/-1.5 n U_T. At f0 the input reaches
2.75 n U_T at tt and 3.5 n U_T at -40 C.

Fix
===

The gm_cell is now a triplet: outer pairs skewed 18:1 in opposite senses and
a centre pair, with tails of 9, 4 and 9 fingers. A DC sweep of 28 variants of
skew and tail split at tt put this one best, at -52 dBc for 87 mV peak.
gm = 5.7 / V x I_B, so the DAC reference went back to 15 uA. With an ideal
dda the filter gives -52.9 dBc at 10 MHz and tt (debug run of the thd deck).
