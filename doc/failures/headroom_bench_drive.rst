===============================
Headroom bench overdrove out
===============================

Symptom
=======

The first headroom bench drove in1 with the fixed 71 mV of the THD bench at
10 MHz and code 63, and out swung 152 mVpp at the slow corner. The gm pair
Vds fell to 53 mV and the mirror Vsd to 61 mV.

Cause
=====

The 71 mV drive assumes a gain of about Q at f0. At code 63 f0 lies well
above 10 MHz, so the gain at 10 MHz is about one.

Fix
===

An AC run at the start of the deck measures the gain at 1 MHz and 10 MHz,
and each transient is driven for 100 mVpp at out from that small-signal gain.
The sign-off run measures 95 to 99 mVpp. The thd bench sizes its drive the
same way.
