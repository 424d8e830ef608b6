# clutch-biquad

clutch-biquad is a second-order low-pass filter for the baseband of a
direct-conversion receiver, on IHP SG13G2 with sg13_lv devices only. Its
natural frequency f0 is 10 MHz in the high range and 2.5 MHz in the low range
(range_low pin). A 6-bit bias code on the tune pins trims f0 within 3% at every
corner. One voltage differencing differential difference amplifier (VDDDA), two
rppd resistors and two cap_cmim capacitors form the biquad. The VDDDA is a
weak-inversion multi-tanh transconductor (gm_cell) followed by a Miller
compensated differential difference amplifier (dda). The filter runs from
1.08 V to 1.32 V between -40 C and 85 C.

## 1 Block diagram

The blocks and their nets are shown in the following diagram. In the LP
product, in2 and in3 are tied to the 0.75 V analog ground at the chip top.

```
                  +----------+ ib_dda
  ibias --------->|          |--------------------+
  tune5..0 ------>| bias_dac |                    |
                  +----------+                    |
                        | ib_gm                   |
                  +-----------+             +-----------+
  in1 ----------->| inp       |      z      | z         |   w
           +----->| inn       |------+----->|    dda    |---+---------+
           |      |  gm_cell  |      |      | n    p    |   |         |
           |      +-----------+      |      +-----------+   |         R1
           |                         C2       ^    ^        |         |
           |                         |        +----+        |         |
           |                        in3         in3         |         |
           |                                                          |
           +------------------------------------------+---------------+----> out
                                                      |        |
                                                      C1       R2
                                                      |        |
                                                     in2      in3

  range_low switches a section in parallel with C1 and with C2 (range_bank).
```

## 2 Pins

The pins of clutch_biquad are listed in the following table.

| pin | direction | function |
|---|---|---|
| in1 | input | LP input, a gm_cell gate, common mode 0.75 V within 20 mV |
| in2 | input | bottom of C1, analog ground for LP |
| in3 | input | bottom of C2 and R2 and the dda n and p inputs, analog ground for LP |
| out | output | filter output, drives up to 0.5 pF |
| range_low | input | high selects 2.5 MHz; open gives the high range |
| tune5..tune0 | input | trim code, bit 5 first; open gives code 32 |
| ibias | input | 10 uA master current into the IP |
| vdd, vss | supply | 1.08 V to 1.32 V |

## 3 Results

The figures below come from one run of `signoff run` on every configuration in
signoff/ on 2026-12-25. gm_cell, dda and bias_dac were simulated from the
netlists extracted from their layouts, and the range bank and the resistors
from their schematics with estimated wire loads. The three drawn blocks ended
SIGNOFF PASS, and every row of the filter passed; the filter's planted-fault
check was cut off by a time limit set on that run, and is judged by CI. Each
figure is the worst over the five corners unless a corner is named.

| row | limit | result | worst corner |
|---|---|---|---|
| f0 error at the trimmed code, high / low range | 3% | 0.41% / 0.57% | tt / fast |
| Q at the trimmed code, high range | 0.495 to 0.919 | 0.601 to 0.861 | rc_slow_hot |
| Q at the trimmed code, low range | 0.495 to 0.919 | 0.567 to 0.859 | rc_slow_hot |
| largest step between codes, high / low | 3% | 2.56% / 2.58% | slow / rc_fast_cold |
| untrimmed f0 at code 32, high / low (tt) | 15% | 9.4% / 11.1% | tt |
| pass gain at 1 MHz / 250 kHz | +/-1 dB | -0.055 / -0.052 dB | rc_slow_hot |
| stop attenuation at 60 MHz / 15 MHz | 20 dB | 29.0 / 25.4 dB | rc_fast_cold |
| voltage-section phase margin, high / low | 55 deg | 60.6 / 60.5 deg | rc_fast_cold |
| least pair-tail Vds with 100 mVpp | 150 mV | 162 mV | slow |
| output noise, 10 kHz to 10 MHz | 300 uV rms | 165 uV rms | fast |
| THD at 1 MHz, 100 mVpp | -40 dBc | -61.8 dBc | slow |
| power at code 32, 1.2 V (tt) | 1.0 mW | 0.69 mW | tt |
| offset sigma, 30 samples (stretch, tt) | 4 mV | 3.64 mV (3.32 mV over 200 samples) | tt |
| model f0 error against the filter, codes 0, 32, 63, both ranges | 2% | 1.36% | slow |

The project's own rows of the same run are listed in the following table.

| row | limit | result | worst corner |
|---|---|---|---|
| code and range read with every pin open | code 32, high range | code 32, high range | every corner |
| start-up from a 10 us supply ramp, to 1 mV | 15 us | 8.5 us | slow |
| recovery from a 0.4 V, 2 us overdrive of in1, to 1 mV | 500 ns | 168 ns | rc_slow_hot |
| settling after a change to the low range, to 1 mV | 2 us | 0.73 us | rc_slow_hot |
| THD at 10 MHz, high range, code 32, 100 mVpp | -45 dBc | -46.4 dBc | slow |
| THD at 2.5 MHz, low range, code 32, 100 mVpp | -45 dBc | -45.5 dBc | slow |
| gm_cell gm at code 32 (block bench) | 142 to 300 uS | 179 to 245 uS | rc_slow_hot |
| dda loop-gain crossover (block bench) | 85 MHz | 161 MHz | rc_slow_hot |
| bias_dac largest I_B step between codes (block bench) | 6% | 5.88% | rc_fast_cold |

The same run records the following figures, which no row judges.

| figure | result |
|---|---|
| least gm_cell and dda pair Vds, code 63 | 181 mV (slow) |
| least gm_cell copy Vsd at the peak of z | 201 mV (slow) |
| least gm_cell output cascode Vds | 170 mV (rc_fast_cold) |
| least dda output sink and cascode Vds | 171 mV (rc_fast_cold) and 426 mV (rc_slow_hot) |
| systematic offset of out, code 63 / code 32 | 1.2 to 1.9 mV / 0.8 to 1.6 mV |
| voltage-section crossover | 186 MHz (rc_slow_hot) to 287 MHz (rc_fast_cold) |
| step at out on a change to the low range | 589 to 598 mV |
| f0 with every pin open (code 32, high range) | 9.11 MHz (rc_slow_hot) to 13.75 MHz (rc_fast_cold) |
| trimmed code, high range | 7 (rc_fast_cold) to 46 (rc_slow_hot) |
| -3 dB frequency and peaking at the trimmed code, high range | 8.20 MHz, 0 dB (rc_fast_cold) to 11.57 MHz, 0.44 dB (rc_slow_hot) |
| -3 dB frequency and peaking at the trimmed code, low range | 1.90 MHz, 0 dB (rc_fast_cold) to 2.92 MHz, 0.47 dB (rc_slow_hot) |

THD against the output amplitude and the in1 common mode is recorded by
`make linearity` in doc/linearity.rst: at slow the filter stays under -40 dBc
at 1 MHz up to 300 mVpp. The leaf blocks' benches on the schematics at the 40
crossings of the specification's ranges, with the trim reach at the two
bounding crossings, are recorded by `make crossings` in doc/crossings.rst; the
trim reach on the drawn blocks is in the note on the trim reach at the slow
crossing after section 7. The offset over 200 mismatch samples is recorded by
`make offset-record` in doc/linearity.rst.

Rows not met and parts not built are listed in signoff/pending, which CI
prints. The design review and its status are in doc/design_review.rst, and each
design failure met so far has a note in doc/failures/.

## 4 Layout

gm_cell, dda and bias_dac are drawn from the kit's PCells by one KLayout script
each (scripts/layout_NAME.py), with common-centroid input pairs and DAC array,
interdigitated mirrors, dummies and substrate ties. Each is free of DRC errors
and matches its schematic in the run above. The range bank and the resistors
are not drawn. The area and extracted wiring capacitance of each block are
listed in the following table.

| block | area | wiring capacitance | picture |
|---|---|---|---|
| gm_cell | 12,088 um2 | 628 fF | doc/layout_gm_cell.png |
| dda | 6,190 um2 | 509 fF | doc/layout_dda.png |
| bias_dac | 17,406 um2 | 1,849 fF | doc/layout_bias_dac.png |

The MIM capacitors of the range bank and the dda add about 16,200 um2 at
1.5 fF/um2. scripts/check_rules.py measures two of the kit's rules on every
drawn block as well (LU.b and the wide-line spacing on Metal1 to Metal5 and
TopMetal2), in `make rules`.

## 5 Tools

The project needs signoff, the sign-off command of this workplace, besides
ngspice with IHP's OSDI models, KLayout with its Python module, GNU make and
Python 3 with NumPy, pytest and Matplotlib (for the plots). signoff judges every figure against the
specification's limits, runs DRC, LVS and extraction of the drawn blocks
(with KLayout, Magic and netgen) and runs the planted faults. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still
failing is listed in signoff/pending. The IP contains no logic, so there is no
logic bench and no OpenROAD flow.

## 6 Use

`make filter` runs the trim search at the typical corner and prints the
trimmed code, f0 and Q in both ranges.

`make test` runs the unit tests, the rule script on every drawn block and
`signoff run` on every configuration in signoff/. Both targets install the
Python packages they need. `make layout` draws the blocks into build/gds.

Several records run outside CI and are kept in doc/: `make crossings` (every
leaf block's bench at the 40 crossings and the trim reach at the two bounding
ones), `make linearity` (THD against amplitude and in1 common mode at tt and
slow), `make offset-record` (offset over 200 mismatch samples),
`make noise-record` and `make im3-record` (the model's output noise and
two-tone IM3 against transistor runs at tt) and `make datasheet-runs` (trim at
every corner, response to 1 GHz, temperature drift, supply rejection and
transients). `make lp-model` writes the model's LP curves, and `make plots`
draws the datasheet's plots from these runs into doc/. The datasheet is
doc/datasheet.rst.

## 7 Contents

The repository is laid out as in the following table.

| path | content |
|---|---|
| netlist/ | one SPICE subcircuit per block; bias_dac.spice is generated by scripts/gen_bias_dac.py |
| bench/ | ngspice decks, one per filter bench and one per leaf block, and the shared fixture |
| clutchbiquad/ | pole-pair extraction, trim search, noise bench, post-processing, the crossings run, the small-signal model with its bench, noise and IM3, and the datasheet runs |
| scripts/ | DAC netlist generator, one layout script per drawn block, rule script, datasheet plots |
| signoff/ | configuration of the filter (kind models) and of each drawn block (kind analog), locked limits and the pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet and its plots, design review, design-failure notes, records, layout pictures |
