==============================================
Trim step misread beside a near-critical pair
==============================================

Symptom
=======

With the low range's Q re-centred (section 1 raised to 10.7 pF, section 2
lowered to 9.2 pF), the trim bench at rc_slow_hot on the schematic read a
largest high-range step of 18.3% between codes 0 and 1, against the
specification's 3%. The f0 readings at codes 0 to 4 jumped between 4.7 and
6.1 MHz while the -3 dB frequency rose smoothly by about 0.2 MHz a code.

Cause
=====

At the lowest codes at rc_slow_hot the pair has a Q of 0.47 to 0.52, so it
is two real poles or nearly so, and pole-zero doublets from the range bank's
hold PMOS and the gm_cell mirrors sit between them (zeros near 4.8, 5.8 and
16 MHz in fits of order 8 and 9). The fits of highest order placed a doublet
pole with either real pole, or took a real pole and its doublet as one
near-real pair, and the order chosen changed from code to code. Fits of order
4 to 6 absorb the doublets in a misfit of 1e-4 to 5e-4 and agree with the
next order on the pair. Widening the hold PMOS to 16 um and 48 um moved its
doublet up but left steps of 2.96% and 3.15%.

Fix
===

Two changes were made, one in the extraction and one in the range bank.

The extraction first takes the lowest order whose misfit is 2e-3 or less and
whose pair agrees within 0.5% with that of the next order that gives one, and
only then falls back to the best fits. On the recorded schematic sweeps with
the 2 um hold the largest high-range step was then 2.50% to 2.61%, and f0 and
Q at the other codes moved by 0.25% or less. With the follower-fed gm_cell the
trim bench at tt, extracted, still read a 4.0% step between codes 4 and 5, and
at code 2 no fit gave a pair, because the hold doublet (a zero near 7 MHz at
tt) then crossed the pair within the code range. Where the largest section is
a real pole without a real partner, the pair is now read from all the poles
and zeros under three times its frequency, with a doublet dropped only where
it stands clear of the other poles.

The hold PMOS was widened from 2 um to 16 um, which moves its doublet about
eight times higher, far above f0. The CI run of 2026-12-25 on the extracted
gm_cell, dda and bias_dac gave largest steps of 2.56% (high range) and 2.58%
(low range) over the five corners. The near-critical cases of the extraction's
unit tests (pairs of Q 0.47 to 0.5 with a doublet beside them) pass.
