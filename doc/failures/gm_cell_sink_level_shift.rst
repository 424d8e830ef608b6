=====================================
gm_cell sink input away from z
=====================================

Symptom
=======

The stacked diodes of the first NMOS sink set sink_in two Vgs above vss, so
sink_in did not follow z across the corners. At slow and code 63 it sat at
0.96 V against z at 0.77 V, which left source_b 120 mV of Vsd at DC and
89.5 mV at 10 MHz with 100 mVpp at out, and gave out a systematic offset of
+7.8 mV.

Attempts
========

Each trial ran the gm_cell block bench at the five corners on the schematic.
The bench puts the filter's waveforms at f0 on the cell and reads the
smallest Vds of every copy, shift, cascode and sink device. The results are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
   * - PMOS shift on the outer tails into a wide-swing cascoded sink (6u/4u)
     - input cascode 45 mV at slow, shift 54 mV at rc_slow_hot, mirror pole
       near 40 MHz, offset of out -3.6 mV at rc_slow_hot code 0
   * - the same shift into a diode sink with an output cascode (W/L = 3 to 4)
     - every device 157 mV or more, offset of out under 2 mV, but THD at
       10 MHz -39.9 dBc at rc_fast_cold (ideal voltage section)
   * - the shift on a follower of z
     - THD at 10 MHz -49.0 to -54.4 dBc, offset of out under 1.7 mV

Cause
=====

A wide-swing cascode needs the sink's Vgs to hold two saturated devices,
which the sink cannot give at 85 C and code 0. With the shift's gate on the
tails, the gate capacitance of the shift carries the tails' swing into the
sink. Because tail1 plus tail3 is even in the input, this current is second
harmonic (HD2 -40.2 dBc against -48.7 dBc before).

Fix
===

An NMOS follower on z drives the gate of one PMOS shift, whose well is
sink_in, so the shift's capacitance is bootstrapped and sink_in follows z
within 7 to 47 mV at every corner, code and common mode. The sink is a diode
with a cascoded output, biased from a replica, in strong inversion for
offset. source_a and source_b now see the same Vsd, so their Early currents
cancel in z and g_z falls from 2.7 to 5.0 uS to 1.0 to 1.3 uS at code 32.
