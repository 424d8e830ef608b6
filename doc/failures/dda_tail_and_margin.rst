===========================================
dda tail headroom at slow and phase margin
===========================================

Symptom
=======

On the schematic, the headroom bench at the slow corner gave tail_vds_mv = 143.5 against the
specification's 150 mV, on the (z, n) tail of the dda. Doubling that pair's
width cured it, but then the loop bench gave a phase margin of 52.5 degrees
at the fast corner and 55.3 degrees at tt.

Cause
=====

At -40 C and 1.08 V the pair's Vgs is largest while z and n are at their
lowest. The wider pairs add drain capacitance to the first-stage node and the
mirror, which lowers the second pole.

Fix
===

Both dda pairs are 48 um a side, which puts them deeper in weak inversion
and raises the tail to 163 mV at slow. The nulling rppd went from 3 um to
9 um of length (about 2.3 kOhm), which moves its zero onto the second pole.
Lengths of 4, 6, 9 and 12 um were run at fast, and 9 um and 12 um at the other
corners; 12 um lost margin at rc_fast_cold, so 9 um was kept.
