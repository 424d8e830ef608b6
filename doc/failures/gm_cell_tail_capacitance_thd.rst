==========================================
gm_cell THD at f0 from the tail capacitance
==========================================

Symptom
=======

With the voltage section ideal (thd_gm_share bench), the gm_cell schematic
gives THD at 10 MHz of -49.0 dBc at rc_fast_cold and -49.2 dBc at slow, and
-47.1 dBc at 2.5 MHz in the low range at slow. The drawn cell gives -44.5 dBc
at rc_fast_cold and 10 MHz. The second harmonic dominates everywhere, and the
budget of section 7.5 of the architecture is -50 dBc.

Attempts
========

Each trial ran thd_gm_share at one corner on 2026-12-24 with the other blocks
from their schematics. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Trial
     - THD at 10 MHz, rc_fast_cold
   * - extracted gm_cell as drawn
     - -44.5 dBc (HD2 -45.4 dBc before the track order was changed)
   * - extracted devices, no wiring capacitance
     - -47.8 dBc
   * - extracted, wiring capacitance on the tail nodes removed
     - -47.7 dBc
   * - extracted, wiring on z, the sink and the follower removed
     - -43.7 dBc
   * - extracted, tail and side couplings made symmetric
     - -43.8 dBc
   * - schematic, sink outputs held at one Vds by an ideal source (slow)
     - -49.5 dBc against -49.2 dBc
   * - schematic, smaller sink of 4u/1u (slow)
     - -47.9 dBc against -49.2 dBc

Cause
=====

At f0 the pair inputs carry a common mode of about 43 mV peak, since in1 and
out are 90 degrees apart. The tail nodes follow it, and their capacitance
draws a current at f0 out of each tail, which multiplies the differential
steering of each pair and gives a second harmonic. The doubled tail mirror
and the long tail tracks of the drawing add to that capacitance. At slow in
the low range the PMOS copies add a second term: their Early current is
proportional to their own current, and with sink_in on z the two copies'
terms add.

Fix
===

None adopted yet. The tail tracks need a shorter route beside the triplet,
and the tail mirror's area is held by the offset budget. The gm_cell share
is recorded as not met.
