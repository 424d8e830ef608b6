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

Figures below name their source. "Extracted" figures come from `signoff run`
on every configuration on 2026-12-25, in which gm_cell, dda and bias_dac were
simulated from the netlists extracted from their layouts and the range bank
and resistors from their schematics. "Schematic" figures come from
`make datasheet-runs`, `make noise-record` and `make im3-record` on
2026-12-25, all on the schematic netlists. "Model" figures come from the small-signal model in the clutchbiquad
package, built from the block benches of the same corner.

2 Pins
======

The pins of the IP are listed in the following table.

============  =========  =========================================================
pin           direction  function
============  =========  =========================================================
in1           input      LP input, common mode 0.75 V within 20 mV
in2           input      bottom of C1, tied to the analog ground for LP
in3           input      bottom of C2 and R2, dda n and p inputs, analog ground for LP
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
the model with the extracted filter at codes 0, 32 and 63 of both ranges.

=============================================  ===============  =====================  =============
row                                            limit            result                 worst corner
=============================================  ===============  =====================  =============
f0 error at the trimmed code, high / low       3%               0.41% / 0.57%          tt / fast
Q at the trimmed code, high range              0.495 to 0.919   0.601 to 0.861         rc_slow_hot
Q at the trimmed code, low range               0.495 to 0.919   0.567 to 0.859         rc_slow_hot
largest step between codes, high / low         3%               2.56% / 2.58%          slow / rc_fast_cold
pass gain at 1 MHz / 250 kHz                   +/-1 dB          -0.055 / -0.052 dB     rc_slow_hot
stop attenuation at 60 MHz / 15 MHz            20 dB            29.0 / 25.4 dB         rc_fast_cold
voltage-section phase margin                   55 deg           60.5 deg               rc_fast_cold
output noise, 10 kHz to 10 MHz                 300 uV rms       165 uV rms             fast
THD at 1 MHz, 100 mVpp                         -40 dBc          -61.8 dBc              slow
THD at 10 MHz, high range, 100 mVpp            -45 dBc          -46.4 dBc              slow
THD at 2.5 MHz, low range, 100 mVpp            -45 dBc          -45.5 dBc              slow
power at code 32, 1.2 V                        1.0 mW           0.69 mW                tt
model f0 error against the filter              2%               1.36%                  slow
=============================================  ===============  =====================  =============

The two THD rows near f0 are the project's own. THD near f0 is -46.4 to
-51.7 dBc in the high range and -45.5 to -51.9 dBc in the low range over the
five corners.

4.2 Trim at every corner
------------------------

The trimmed code, f0, Q, -3 dB frequency and peaking of each corner are given
in the following table (extracted run). f0 and Q are those of the dominant pole
pair of a rational fit to the LP response, and the -3 dB frequency and the
peaking are read from the response itself.

============  =====  ====  ========  =====  ==============  ============
corner        range  code  f0 (MHz)  Q      -3 dB (MHz)     peaking (dB)
============  =====  ====  ========  =====  ==============  ============
tt            high   22    9.959     0.714  9.885           0.00
tt            low    21    2.502     0.707  2.496           0.00
slow          high   31    9.961     0.812  11.045          0.23
slow          low    33    2.499     0.837  2.869           0.36
fast          high   14    10.010    0.626  8.578           0.00
fast          low    10    2.486     0.582  1.972           0.00
rc_slow_hot   high   46    10.024    0.861  11.566          0.44
rc_slow_hot   low    47    2.498     0.859  2.918           0.47
rc_fast_cold  high   7     9.996     0.601  8.203           0.00
rc_fast_cold  low    4     2.486     0.567  1.901           0.00
============  =====  ====  ========  =====  ==============  ============

f0 against code at every corner is drawn in doc/plot_f0_code.png and Q over
the corners in doc/plot_q_corners.png, both from the schematic runs.

4.3 Response, stopband and model
--------------------------------

The LP response at codes 0, 32 and 63 of both ranges at tt is drawn in
doc/plot_lp_response.png, the schematic's curves as lines and the model's as
dashed lines (`make datasheet-runs` and `make lp-model`). At the trimmed tt
code the schematic attenuates 12.8, 25.7 and 42.1 dB at 2, 4 and 10 times f0
in the high range, and no less than 42.1 dB from 10 f0 up to 1 GHz (low range
41.8 dB at 10 f0 and above). Above about 100 MHz both curves level off near -42 dB,
where in1 reaches out through the gm_cell's input capacitance.

4.4 Temperature and supply
--------------------------

At a fixed code f0 falls with temperature at about -1,320 ppm/K (schematic,
tt process, 1.2 V), a span of 16.6% from -40 C to 85 C, because gm follows
I_B / (n U_T). At a fixed code f0 also moves with the supply, so the code must
be trimmed at the operating temperature and supply. The rejection of supply
ripple at out (schematic, tt, code 32) is given in the following table, and
drawn in doc/plot_f0_temperature.png and doc/plot_psrr.png.

=====  =========  =========  ==========  ===========
range  100 kHz    1 MHz      at f0       100 MHz
=====  =========  =========  ==========  ===========
high   -68.7 dB   -49.9 dB   -23.7 dB    -23.0 dB
low    -65.7 dB   -45.3 dB   -35.8 dB    -35.8 dB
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
high   21    147.0 uV rms    146.1 uV rms
low    21    105.5 uV rms    106.1 uV rms
=====  ====  ==============  ==============

4.6 Linearity
-------------

THD at 1 MHz against output amplitude at tt and slow is drawn in
doc/plot_thd_amplitude.png (schematic). THD is -73.1 dBc at 100 mVpp at tt and
-62.2 dBc at slow, and still -50.3 dBc at 300 mVpp at slow, so the swing at
-40 dBc lies above 300 mVpp at both corners. THD near f0 on the extracted
blocks is given in section 4.1. Two-tone IM3 is drawn in doc/plot_im3.png
(`make im3-record`). At tt the schematic gives -63.3 dBc for two in-band tones
at 2.0 and 2.1 MHz at 100 mVpp of out, and -41.9 dBc for blockers at 15 and
20 MHz whose product falls at 10 MHz. The model gives -65.6 dBc and
-25.2 dBc, so its blocker figure is not used for the datasheet.

4.7 Transients
--------------

The range change from high to low steps out by 597 mV and settles to 1 mV in
0.61 us, and the filter settles within 7.46 us of the start of a 10 us supply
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
gm_cell   12,088 um2  628 fF              doc/layout_gm_cell.png
dda       6,190 um2   509 fF              doc/layout_dda.png
bias_dac  17,406 um2  1,849 fF            doc/layout_bias_dac.png
========  ==========  ==================  =======================

The wiring capacitance is the sum of the extracted capacitors. The range bank
and the resistors are not drawn. Their MIM capacitors add about 16,200 um2 at
1.5 fF/um2.
