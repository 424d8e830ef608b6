=================================
Model f0 with a fixed gm_cell lag
=================================

Symptom
=======

The first model put the gm_cell's lag into a single delay read at code 32.
Against the transistor filter at tt on the schematic (model bench run outside
signoff, 2026-12-24) its f0 lay 2.8% high at code 0 in the high range and
1.1% to 1.2% high at codes 32 and 63, over the 2% of the model row.

Cause
=====

The lag comes from the PMOS mirror poles, which move with I_B, so at code 0
the phase of gm at 10 MHz was 0.23 rad against 0.12 rad at code 32. A delay
also keeps the magnitude of gm, whereas a pole lowers it by 1.5% at 10 MHz
at code 0, and that loss lowers f0 directly.

Fix
===

The gm_cell block bench reads gm at 10 MHz at codes 0, 32 and 63 and splits
its lag into one pole, from the fall in magnitude, and a delay for the rest
of the phase. The model interpolates both against I_B. The same run then gave
0.53% at tt, and the five corners on the schematic gave 0.46% to 1.21%.
