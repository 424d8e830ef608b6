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

The drawing was changed in three steps, and every step was kept. vss of the
tail and triplet rows now runs on Metal1 straight into the substrate ties, so
no vss track lies beside a tail track, and the upper row of each of these
groups stacks its tracks the other way up, so that tail1 and tail3 each lie
once beside a tie. The tails are drawn as shared-drain pairs of fingers, the
tail tracks and trunks are 0.20 um wide, and the tail trunks stand beside the
rows. Finally the triplet's PCells alternate in sense, so that a tail strip
faces another tail strip across each gap rather than the other side's drain.
The extracted capacitance of each tail node to every net but the other tails
is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Layout
     - tail1
     - tail2
     - tail3
   * - before the changes
     - 42.2 fF
     - 35.5 fF
     - 80.6 fF
   * - vss strapped, tails paired, narrow tail wires
     - 40.1 fF
     - 30.1 fF
     - 39.6 fF
   * - triplet PCells alternating as well
     - 30.6 fF
     - 22.1 fF
     - 30.0 fF

Each step was run with thd_gm_share and the gm_cell, dda and bias_dac
extracted on 2026-12-25. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Layout
     - 10 MHz, rc_fast_cold
     - 10 MHz, slow
     - 2.5 MHz low range, slow
   * - before the changes
     - -44.5 dBc
     - -47.3 dBc
     - -46.6 dBc
   * - vss strapped, tails paired, narrow tail wires
     - -45.3 dBc
     - -47.8 dBc
     - -46.6 dBc
   * - triplet PCells alternating as well
     - -46.0 dBc
     - -48.3 dBc
     - -46.7 dBc

The coupling of the tails to side_a, side_b, inp and inn weighs more than
their capacitance to vss, because those nets carry the signal. With those
couplings removed from the second layout's netlist, and the other blocks
from their schematics, the rc_fast_cold figure was -46.9 dBc against
-45.3 dBc. Most of what is left is the source junction
of the single-finger pair devices and the coupling of each source strip to
its own drain, which the common-centroid pattern holds.

The gm_cell share is still recorded as not met. The low range at slow
barely moved, which agrees with the second term of the cause, the Early
current of the PMOS copies.
