=======================================
Model f0 without the range bank's hold
=======================================

Symptom
=======

With N and P of the dda on in3 and the rational pole-pair fit on both sides,
the model at first took the dda's W/Z as wired (n and p on the analog ground)
but drew the range bank in the high range as a plain capacitance. Against the
transistor filter on the schematic (model bench runs at tt and fast) its f0
lay 1.73% low at tt and 2.04% high at fast at code 0 in the high range, over
the 2% of the model row at fast. Codes 32 and 63 stayed within 0.6%.

Cause
=====

In the high range each section hangs from its node through the hold PMOS,
with its bottom plate (480 fF at out, 514 fF at z) to vss. The branch is a
pole-zero doublet about 5% wide, at 5.2 MHz at tt and 7.7 MHz at fast, which
the fit of the filter finds and sets aside. At code 0 the pair is two real
poles close beside that doublet, so the doublet moves them, and by a
different amount at each corner as the PMOS resistance changes. The model
had no doublet, so its pair sat where the fit of a filter without the hold
branch would put it.

Fix
===

The model bench measures the high-range admittance of the bank at out and z
from 100 kHz to 100 MHz and fits one real pole to it, which gives the extra
capacitance below the doublet (about 25 fF at tt) and its frequency. The
model adds that term to the bank's reading at 10 MHz. The same runs then gave
0.84% at tt and 1.05% at fast, and the five corners on the schematic gave
0.68% to 1.58%.
