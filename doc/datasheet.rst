=======================
clutch-biquad datasheet
=======================

1 Description
=============

clutch-biquad is a second-order low-pass filter for the baseband of a
direct-conversion receiver on IHP SG13G2, built from sg13_lv devices only. One
VDDDA (a weak-inversion multi-tanh transconductor and a differential difference
amplifier), two rppd resistors and two cap_cmim capacitors form the biquad.
The natural frequency is 10 MHz in the high range and 2.5 MHz in the low range,
and a 6-bit bias code trims it within 3% at every corner. The IP contains no
logic.

Figures below name their source. "Extracted" figures come from `make signoff`
on 2026-12-24, in which gm_cell, dda and bias_dac were simulated from the
netlists extracted from their layouts and the range bank and resistors from
their schematics. "Schematic" figures come from `make datasheet-runs`,
`make noise-record` and `make im3-record` on 2026-12-24, all on the schematic
netlists. "Model" figures come from the small-signal model in the clutchbiquad
package, built from the block benches of the same corner.

2 Pins
======

The pins of the IP are listed in the following table.

============  =========  =========================================================
pin           direction  function
============  =========  =========================================================
in1           input      LP input, common mode 0.75 V within 20 mV
in2           input      bottom of C1, tied to the analog ground for LP
in3           input      bottom of C2 and R2, dda p input, analog ground for LP
out           output     filter output, up to 0.5 pF of load
range_low     input      high selects 2.5 MHz, open gives the high range
tune5..tune0  input      trim code, bit 5 first, open gives code 32
ibias         input      10 uA master current into the IP
vdd, vss      supply     1.08 V to 1.32 V
============  =========  =========================================================

3 Operating conditions
======================

The filter is specified over the conditions in the following table.

=======================  ====================================
condition                range
=======================  ====================================
supply                   1.08 V to 1.32 V
temperature              -40 C to 85 C
master current           10 uA
in1 common mode          0.75 V +/- 20 mV
output load              0.5 pF
tune and range levels    full swing, through up to 1 kOhm
=======================  ====================================

4 Results
=========

4.1 Sign-off rows
-----------------

Each sign-off row was run at the five corners of the specification (tt, slow,
fast, rc_slow_hot, rc_fast_cold). The worst figure and its corner are listed
in the following table, all from the extracted run. The model row compares
the model with the extracted filter at codes 0, 32 and 63 of both ranges,
in the run of .ci/run on the same day.

=============================================  ===============  =====================  =============
row                                            limit            result                 worst corner
=============================================  ===============  =====================  =============
f0 error at the trimmed code, high / low       3%               0.71% / 0.65%          rc_fast_cold / fast
Q at the trimmed code, high range              0.495 to 0.919   0.646 to 0.883         rc_slow_hot
Q at the trimmed code, low range               0.495 to 0.919   0.535 to 0.776         rc_fast_cold
largest step between codes, high / low         3%               2.83% / 2.65%          tt / rc_fast_cold
pass gain at 1 MHz / 250 kHz                   +/-1 dB          -0.47 / -0.49 dB       slow / rc_slow_hot
stop attenuation at 60 MHz / 15 MHz            20 dB            29.6 / 25.9 dB         rc_fast_cold
voltage-section phase margin                   55 deg           61.4 deg               rc_fast_cold
output noise, 10 kHz to 10 MHz                 300 uV rms       149 uV rms             fast
THD at 1 MHz, 100 mVpp                         -40 dBc          -44.0 dBc              slow
power at code 32, 1.2 V                        1.0 mW           0.43 mW                tt
model f0 error against the filter              2%               1.16%                  slow
=============================================  ===============  =====================  =============

4.2 Trim at every corner
------------------------

The trimmed code, f0 and Q of each corner are given in the following table
(schematic, `make datasheet-runs`).

============  ==========================  ==========================
corner        high range: code, f0, Q     low range: code, f0, Q
============  ==========================  ==========================
tt            21, 9.987 MHz, 0.738        20, 2.499 MHz, 0.646
slow          28, 9.959 MHz, 0.822        31, 2.505 MHz, 0.753
fast          14, 9.944 MHz, 0.649        11, 2.509 MHz, 0.543
rc_slow_hot   42, 10.025 MHz, 0.870       44, 2.502 MHz, 0.773
rc_fast_cold  7, 10.080 MHz, 0.630        4, 2.489 MHz, 0.525
============  ==========================  ==========================

f0 against code at every corner is drawn in doc/plot_f0_code.png and Q over
the corners in doc/plot_q_corners.png.

4.3 Response, stopband and model
--------------------------------

The LP response at codes 0, 32 and 63 of both ranges at tt is drawn in
doc/plot_lp_response.png, the schematic's curves as lines and the model's as
dashed lines (`make datasheet-runs` and `make lp-model`). At the trimmed tt
code the schematic attenuates 12.3, 25.6 and 42.7 dB at 2, 4 and 10 times f0
in the high range, and no less than 42.7 dB from 10 f0 up to 1 GHz (low range
42.0 and 42.1 dB). Above about 100 MHz both curves level off near -42 dB,
where in1 reaches out through the gm_cell's input capacitance.

4.4 Temperature and supply
--------------------------

At a fixed code f0 falls with temperature at about -1,400 ppm/K (schematic,
tt process, 1.2 V), a span of 17.5% from -40 C to 85 C, because gm follows
I_B / (n U_T). The code must therefore be trimmed at the operating
temperature. The rejection of supply ripple at out (schematic, tt, code 32) is
given in the following table, and drawn in doc/plot_f0_temperature.png and
doc/plot_psrr.png.

=====  =========  =========  ==========  ===========
range  100 kHz    1 MHz      at f0       100 MHz
=====  =========  =========  ==========  ===========
high   -68.9 dB   -55.9 dB   -26.7 dB    -25.2 dB
low    -68.5 dB   -51.4 dB   -39.7 dB    -37.0 dB
=====  =========  =========  ==========  ===========

4.5 Noise
---------

The output noise density at the trimmed tt code is drawn in
doc/plot_noise.png, from .noise of the schematic and from the model. The
integrated noise from 10 kHz to 10 MHz is given in the following table
(`make noise-record`).

=====  ====  ==============  ==============
range  code  schematic       model
=====  ====  ==============  ==============
high   21    132.0 uV rms    130.8 uV rms
low    20    83.1 uV rms     83.4 uV rms
=====  ====  ==============  ==============

4.6 Linearity
-------------

THD at 1 MHz against output amplitude at tt and slow is drawn in
doc/plot_thd_amplitude.png (schematic). THD is -48.0 dBc at 100 mVpp at tt and
-44.4 dBc at slow, and reaches -40 dBc near 150 mVpp at tt. Two-tone IM3 is
drawn in doc/plot_im3.png (`make im3-record`). At tt the schematic gives
-42.0 dBc for two in-band tones at 2.0 and 2.1 MHz of 99 mVpp each, and
-41.5 dBc for blockers at 15 and 20 MHz whose product falls at 10 MHz. The
model's IM3 misses both transistor figures by about 20 dB and is not used for
the datasheet's figures.

4.7 Transients
--------------

The range change from high to low steps out by 575 mV and settles to 1 mV in
0.40 us, and the filter settles within 7.38 us of the start of a 10 us supply
ramp (schematic, tt, code 32, doc/plot_rangestep.png and
doc/plot_startup.png).

5 Layout
========

gm_cell, dda and bias_dac are drawn from the kit's PCells. Their area and
extracted wiring capacitance are listed in the following table, with the
pictures in doc/.

========  ==========  ==================  =======================
block     area        wiring capacitance  picture
========  ==========  ==================  =======================
gm_cell   7,111 um2   522 fF              doc/layout_gm_cell.png
dda       4,170 um2   293 fF              doc/layout_dda.png
bias_dac  17,406 um2  1,849 fF            doc/layout_bias_dac.png
========  ==========  ==================  =======================

The range bank and the resistors are not drawn. Their MIM capacitors add
about 12,000 um2 at 1.5 fF/um2.
