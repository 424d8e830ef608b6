==============================================
Trim reach at the bounding crossings
==============================================

Symptom
=======

The five sign-off corners do not bound f0. At ff, 1.32 V, -40 C with rppd and
cmim at bcs, the low range trimmed at code 1, and f0 at code 0 lay only 1.8%
under 2.5 MHz; at ss, 1.08 V, 85 C with both at wcs, the high range left
5.5% of reach above 10 MHz on the schematic, and the drawn gm_cell lowered
f0 by about 2% more. The architecture asks for 3% at both ends.

Cause
=====

The low range spreads more over corners than the high range, because the
fixed capacitance outside the bank (the 0.5 pF load, gates and wiring) does
not follow the cmim corner, so the section ratio runs from about 3.9 at bcs to
4.1 at wcs. The drawn gm_cell then moves both ranges down by its wiring.

Fix
===

The DAC reference went from 21 to 20 units and the base leg from 18 to 17
units, so I_B spans 4.7:1 instead of 4.5:1 and rises about 4% at the top
code, and the range sections grew by 1.5%, which moves the low range down
against the high range. A trim sweep at both crossings, with the drawn gm_cell
and bias_dac and the dda still schematic (2026-12-24), gave the reach in the
following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - High range
     - Low range
   * - ff, 1.32 V, -40 C, bcs (below the target at code 0)
     - 12.0%
     - 4.2%
   * - ss, 1.08 V, 85 C, wcs (above the target at code 63)
     - 4.5%
     - 4.2%

The largest step between codes rose to 2.83% at tt (trim bench), under the
specification's 3%, because the first step is now 1/17 of I_B.
