=========================================
dda THD share bench latched far off rail
=========================================

Symptom
=======

The thd_dda_share bench replaces the gm_cell by an ideal transconductor so
that the dda's own share of THD can be read. Its first form ended its
operating point far outside the supplies at every corner, and after z was
given a DC path the runs at fast, rc_slow_hot and rc_fast_cold still settled
with z near -10 V and out near 1.2 V.

Cause
=====

An ideal current source into z has no output conductance, so z had no DC
path at all. With a 300 kOhm resistor standing for the gm_cell's output
conductance, a second operating point remained, in which the z devices'
gate-drain leakage held stage1 low, and the DC solver found that one first at
three corners.

Fix
===

The bench gives z its DC path through the resistor (2.7 to 4.9 uS at code 32
in the gm_cell block bench at the time) and a behavioural clamp that gives z
the real cell's compliance, 0.1 V inside either rail, and carries no current
in between. Every corner then settles at the analog ground.
