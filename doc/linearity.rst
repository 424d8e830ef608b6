==========================================
clutch-biquad linearity and offset records
==========================================

1 Signal range
==============

With N of the dda on in3, z carries about 1.25 times the output at 1 MHz and
1.6 times near f0, around the analog ground, so the signal range is set by the
gm_cell's input pairs and copies and by the dda's degenerated pairs rather than
by the headroom of z. The records below were made on 2026-12-25 by
``make linearity`` and ``make offset-record``, which run ``signoff sim`` on the
thd and offset benches. gm_cell, dda and bias_dac were simulated from their
extracted layouts, and the range bank and the resistors from their schematics
with estimated wire loads. Every run is at code 32, untrimmed.

2 THD against output amplitude
==============================

The thd bench sizes in1 by an AC run so that out is 100 mVpp, and the record
scales that drive by 1 to 3 (out_scale). THD against the output amplitude at
tt and slow is given in the following table, for 1 MHz and 10 MHz in the high
range and 2.5 MHz in the low range.

.. list-table::
   :header-rows: 1

   * - Corner
     - out at 1 MHz
     - THD at 1 MHz
     - out at 10 MHz
     - THD at 10 MHz
     - out at 2.5 MHz, low range
     - THD at 2.5 MHz
   * - tt
     - 100 mVpp
     - -71.2 dBc
     - 97 mVpp
     - -50.6 dBc
     - 97 mVpp
     - -50.7 dBc
   * - tt
     - 125 mVpp
     - -69.1 dBc
     - 120 mVpp
     - -49.7 dBc
     - 121 mVpp
     - -49.4 dBc
   * - tt
     - 150 mVpp
     - -67.4 dBc
     - 144 mVpp
     - -48.9 dBc
     - 145 mVpp
     - -48.3 dBc
   * - tt
     - 200 mVpp
     - -64.5 dBc
     - 191 mVpp
     - -45.6 dBc
     - 192 mVpp
     - -45.9 dBc
   * - tt
     - 250 mVpp
     - -62.0 dBc
     - 233 mVpp
     - -39.7 dBc
     - 237 mVpp
     - -42.8 dBc
   * - tt
     - 300 mVpp
     - -59.8 dBc
     - 263 mVpp
     - -34.6 dBc
     - 274 mVpp
     - -38.6 dBc
   * - slow
     - 100 mVpp
     - -61.8 dBc
     - 95 mVpp
     - -46.4 dBc
     - 96 mVpp
     - -45.5 dBc
   * - slow
     - 125 mVpp
     - -59.8 dBc
     - 119 mVpp
     - -44.8 dBc
     - 119 mVpp
     - -43.7 dBc
   * - slow
     - 150 mVpp
     - -58.0 dBc
     - 141 mVpp
     - -42.9 dBc
     - 142 mVpp
     - -42.1 dBc
   * - slow
     - 200 mVpp
     - -55.1 dBc
     - 179 mVpp
     - -37.6 dBc
     - 182 mVpp
     - -38.6 dBc
   * - slow
     - 250 mVpp
     - -52.5 dBc
     - 201 mVpp
     - -32.7 dBc
     - 210 mVpp
     - -34.5 dBc
   * - slow
     - 300 mVpp
     - -50.0 dBc
     - 212 mVpp
     - -30.0 dBc
     - 225 mVpp
     - -31.4 dBc

The specification's -40 dBc at 1 MHz holds up to 300 mVpp, the largest drive
of the record, at both corners (-50.0 dBc at slow), so the swing at -40 dBc is
more than the architecture's 250 mVpp. Near f0 the filter stays under -40 dBc
up to about 230 mVpp at tt and about 160 mVpp at slow in the high range
(linear interpolation between the rows). At 2.5 or 3 times the drive the
output near f0 no longer rises with the drive, because the gm_cell's input
pairs leave their linear range.

3 THD against the in1 common mode
=================================

The record moves the DC level of in1 away from the analog ground (cm) with
100 mVpp at out. z follows 1.25 times that offset. THD at tt and slow is given
in the following table.

.. list-table::
   :header-rows: 1

   * - in1 offset from the analog ground
     - THD at 1 MHz, tt
     - THD at 1 MHz, slow
     - THD at 10 MHz, tt
     - THD at 10 MHz, slow
   * - -60 mV
     - -69.2 dBc
     - -68.0 dBc
     - -47.9 dBc
     - -45.4 dBc
   * - -40 mV
     - -71.1 dBc
     - -65.9 dBc
     - -49.0 dBc
     - -46.2 dBc
   * - -20 mV
     - -71.9 dBc
     - -63.8 dBc
     - -49.9 dBc
     - -46.5 dBc
   * - 0 mV
     - -71.2 dBc
     - -61.8 dBc
     - -50.6 dBc
     - -46.4 dBc
   * - +20 mV
     - -69.5 dBc
     - -59.9 dBc
     - -51.0 dBc
     - -45.9 dBc
   * - +40 mV
     - -67.5 dBc
     - -58.1 dBc
     - -51.1 dBc
     - -45.0 dBc
   * - +60 mV
     - -65.5 dBc
     - -56.1 dBc
     - -50.9 dBc
     - -43.9 dBc

The specification's -40 dBc at 1 MHz holds with at least 16 dB to spare over
the whole record, 60 mV either side of the analog ground, at both corners, so
the pin table's window of 20 mV holds. Near f0 at slow THD stays under -45 dBc
from 60 mV below to 40 mV above the analog ground.

4 Offset over 200 samples
=========================

``make offset-record`` runs the offset bench over 200 fixed-seed mismatch
samples at tt, against the 30 samples that CI runs for the stretch row. The
sigma of out - in1 is 3.32 mV over 200 samples with the drawn gm_cell (3.64 mV
over the 30 of CI), against the architecture's 3 mV and the stretch row's
4 mV. The schematic gives 2.92 mV over the same 200 samples (note on offset
from the gm_cell mirrors), so the drawn cell adds about 0.4 mV. This miss is
listed in signoff/pending.
