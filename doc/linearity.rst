==========================================
clutch-biquad linearity and offset records
==========================================

1 Signal range
==============

z carries about 2.5 times the output at 1 MHz and 3 times near f0, around the
analog ground, so the gm_cell's PMOS copy and the dda's z pair run out of
headroom well before out reaches the rails. The records below were made on
2026-12-24 by ``make linearity`` and ``make offset-record``, which run
``signoff sim`` on the thd and offset benches. gm_cell, dda and bias_dac were
simulated from their extracted layouts, and the range bank and the resistors
from their schematics with estimated wire loads. Every run is at code 32,
untrimmed.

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
     - -47.5 dBc
     - 97 mVpp
     - -34.8 dBc
     - 97 mVpp
     - -36.0 dBc
   * - tt
     - 125 mVpp
     - -43.7 dBc
     - 121 mVpp
     - -30.7 dBc
     - 120 mVpp
     - -32.0 dBc
   * - tt
     - 150 mVpp
     - -39.4 dBc
     - 144 mVpp
     - -26.7 dBc
     - 143 mVpp
     - -28.0 dBc
   * - tt
     - 198 mVpp
     - -26.0 dBc
     - 184 mVpp
     - -20.2 dBc
     - 183 mVpp
     - -20.8 dBc
   * - tt
     - 234 mVpp
     - -17.5 dBc
     - 207 mVpp
     - -16.8 dBc
     - 209 mVpp
     - -16.3 dBc
   * - tt
     - 262 mVpp
     - -14.8 dBc
     - 220 mVpp
     - -15.4 dBc
     - 222 mVpp
     - -14.0 dBc
   * - slow
     - 100 mVpp
     - -44.0 dBc
     - 97 mVpp
     - -33.0 dBc
     - 96 mVpp
     - -33.7 dBc
   * - slow
     - 125 mVpp
     - -40.0 dBc
     - 121 mVpp
     - -27.5 dBc
     - 120 mVpp
     - -28.2 dBc
   * - slow
     - 149 mVpp
     - -33.8 dBc
     - 141 mVpp
     - -23.1 dBc
     - 140 mVpp
     - -23.3 dBc
   * - slow
     - 190 mVpp
     - -18.6 dBc
     - 164 mVpp
     - -18.6 dBc
     - 166 mVpp
     - -17.6 dBc
   * - slow
     - 218 mVpp
     - -14.4 dBc
     - 172 mVpp
     - -17.2 dBc
     - 176 mVpp
     - -15.5 dBc
   * - slow
     - 240 mVpp
     - -12.8 dBc
     - 175 mVpp
     - -16.6 dBc
     - 180 mVpp
     - -14.6 dBc

The specification's -40 dBc at 1 MHz holds up to about 140 mVpp at tt
(-39.4 dBc at 150 mVpp) and 125 mVpp at slow (-40.0 dBc). Near f0 the filter is linear to -40 dBc only well under
100 mVpp (THD at 10 MHz and 100 mVpp is -34.8 dBc at tt and -33.0 dBc at
slow). Above about 200 mVpp the output clips, so the amplitude at out stops
rising with the drive.

3 THD against the in1 common mode
=================================

The record moves the DC level of in1 away from the analog ground (cm) with
100 mVpp at out. z follows 2.5 times that offset, so a low common mode
squeezes the dda tails and the gm_cell pairs, and a high one the gm_cell's PMOS
copy. THD at tt and slow is given in the following table.

.. list-table::
   :header-rows: 1

   * - in1 offset from the analog ground
     - THD at 1 MHz, tt
     - THD at 1 MHz, slow
     - THD at 10 MHz, tt
     - THD at 10 MHz, slow
   * - -60 mV
     - -15.8 dBc
     - -10.2 dBc
     - -15.8 dBc
     - -12.2 dBc
   * - -40 mV
     - -31.0 dBc
     - -19.4 dBc
     - -22.3 dBc
     - -18.9 dBc
   * - -20 mV
     - -42.0 dBc
     - -38.0 dBc
     - -28.9 dBc
     - -26.6 dBc
   * - 0 mV
     - -47.5 dBc
     - -44.0 dBc
     - -34.8 dBc
     - -33.0 dBc
   * - +20 mV
     - -47.2 dBc
     - -41.7 dBc
     - -34.8 dBc
     - -29.6 dBc
   * - +40 mV
     - -44.3 dBc
     - -38.5 dBc
     - -29.9 dBc
     - -25.0 dBc
   * - +60 mV
     - -41.2 dBc
     - -36.1 dBc
     - -25.7 dBc
     - -22.9 dBc

The specification's -40 dBc at 1 MHz holds for in1 from about 24 mV below to
more than 60 mV above the analog ground at tt, and from about 13 mV below to
30 mV above it at slow (linear interpolation between the rows). At slow the
pin table's window of 20 mV therefore holds only on the high side, because
in1 20 mV low gives -38.0 dBc. This miss is listed in signoff/pending.

4 Offset over 200 samples
=========================

``make offset-record`` runs the offset bench over 200 fixed-seed mismatch
samples at tt, against the 30 samples that CI runs for the stretch row. The
sigma of out - in1 is 4.38 mV over 200 samples (3.96 mV over the 30 of CI),
with extremes of -11.4 mV and +10.3 mV, against the stretch row's 4 mV.
