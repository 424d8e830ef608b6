===================================================
Trim reach at the slow crossing after section 7
===================================================

Symptom
=======

With N of the dda on in3, C2 and its section doubled and every leaf block
drawn, a trim sweep at ss, 1.08 V, 85 C with rppd and cmim at wcs put f0 at
code 63 at 9.98 MHz in the high range and 2.52 MHz in the low range, so the
high range could not reach its target and the low range passed it by 0.9%.
The architecture asks for 3% at both bounding crossings. The same sweep of
the previous filter on its drawn blocks gave 10.00 MHz and 2.53 MHz, so the
shortfall came with section 7 and the drawn blocks, not with the new dda.

Cause
=====

The earlier crossings record was made on the schematics before section 7.
The drawn gm_cell and dda add about 0.2 pF of wiring and device capacitance
at z and out, which lowers f0 at every code, and the fast end kept 9.4% of
reach in the high range while the slow end had none.

Fix
===

Both ranges' capacitors were scaled down, the high range by about 4.3% and
the low range by about 1% net, keeping C1 / C2 of each range. The trim sweeps
at both crossings on the extracted gm_cell, dda and bias_dac (2026-12-25,
signoff sim of the models configuration with the two crossings added as
corners) then gave the reach in the following table. The gm_cell drawing of
those runs was the one before its tail routing was shortened; the sweeps were
not repeated on the final drawing.

.. list-table::
   :header-rows: 1

   * - End
     - Range
     - f0 at the far code
     - Reach
   * - ff, 1.32 V, -40 C, bcs
     - high
     - 9.220 MHz at code 0
     - 7.8%
   * - ff, 1.32 V, -40 C, bcs
     - low
     - 2.417 MHz at code 0
     - 3.3%
   * - ss, 1.08 V, 85 C, wcs
     - high
     - 10.459 MHz at code 63
     - 4.6%
   * - ss, 1.08 V, 85 C, wcs
     - low
     - 2.579 MHz at code 63
     - 3.2%

The low range keeps little more than its 3% at both ends, because its
section ratio still moves with the cmim corner (note on trim reach at the
bounding crossings).
