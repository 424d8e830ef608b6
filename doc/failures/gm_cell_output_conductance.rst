====================================================
gm_cell output conductance from the NMOS pair drains
====================================================

Symptom
=======

The first gm_cell took z straight from the doublet's NMOS drains, with a PMOS
mirror as the load. A DC sweep of z at tt and I_B = 16 uA gave g_z = 10 uS
against gm = 184 uS. With the LP gain of 1 / (1 + 2.5 g_z / gm) this costs
1.1 dB at DC, outside the pass_high window of +/-1 dB.

Cause
=====

sg13_lv_nmos has a low Early voltage in weak inversion: a DC sweep of a
10 um wide device gave 1.1 V at L = 0.5 um, 1.5 V at L = 1 um and 2.7 V at
L = 4 um. A longer pair cannot reach the 8 V the biquad needs, and z swings to
0.6 V, which leaves no room for an NMOS cascode over the pair.

Fix
===

Both pair drains now sit on PMOS diodes. Side a is copied into z by a PMOS,
and side b into a cascoded NMOS sink whose output is z. The stacked input
diodes keep the sink input near the analog ground, so both copies see about
the same Vsd. The same sweep gives g_z = 1.9 uS and gm = 165 uS (run: DC
sweep of the gm_cell schematic at tt, z held at 0.75 V).
