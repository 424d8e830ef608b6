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
           |                         |        |    in3      |         |
           |                        in3       +-------------+         |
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
| in3 | input | bottom of C2, R2 and the dda p input, analog ground for LP |
| out | output | filter output, drives up to 0.5 pF |
| range_low | input | high selects 2.5 MHz; open gives the high range |
| tune5..tune0 | input | trim code, bit 5 first; open gives code 32 |
| ibias | input | 10 uA master current into the IP |
| vdd, vss | supply | 1.08 V to 1.32 V |

## 3 Results

The figures below come from one run of `signoff run signoff/clutch_biquad.toml`
on 2026-12-24 (verdict SIGNOFF OPEN), on the schematic netlists with estimated
wire loads. No block is drawn yet, so no figure is from an extracted layout.
Each figure is the worst over the five corners unless a corner is named.

| row | limit | result | worst corner |
|---|---|---|---|
| f0 error at the trimmed code, high / low range | 3% | 0.62% / 0.38% | fast / tt |
| Q at the trimmed code, high range | 0.495 to 0.919 | 0.635 to 0.885 | rc_slow_hot |
| Q at the trimmed code, low range | 0.495 to 0.919 | 0.531 to 0.781 | rc_fast_cold |
| largest step between codes, high / low | 3% | 2.67% / 2.49% | rc_fast_cold |
| untrimmed f0 at code 32, high / low (tt) | 15% | 9.0% / 11.3% | tt |
| pass gain at 1 MHz / 250 kHz | +/-1 dB | -0.47 / -0.49 dB | rc_slow_hot |
| stop attenuation at 60 MHz / 15 MHz | 20 dB | 28.6 / 25.7 dB | rc_fast_cold |
| voltage-section phase margin, high / low | 55 deg | 57.1 / 56.9 deg | rc_fast_cold |
| least pair-tail Vds with 100 mVpp | 150 mV | 165 mV | slow |
| output noise, 10 kHz to 10 MHz | 300 uV rms | 152 uV rms | fast |
| THD at 1 MHz, 100 mVpp | -40 dBc | -43.8 dBc | slow |
| power at code 32, 1.2 V (tt) | 1.0 mW | 0.42 mW | tt |
| offset sigma, 30 samples (stretch, tt) | 4 mV | 4.52 mV, missed | tt |
| model f0 error | 2% | not built | |

The same run records the following figures, which no limit of the
specification judges.

| figure | result |
|---|---|
| THD at 10 MHz, high range, code 32, 100 mVpp | -29.9 dBc (rc_fast_cold) to -38.6 dBc (rc_slow_hot) |
| THD at 2.5 MHz, low range, code 32, 100 mVpp | -31.0 dBc (rc_fast_cold) to -40.0 dBc (rc_slow_hot) |
| least gm_cell and dda pair Vds, code 63 | 154 mV (slow) |
| least gm_cell mirror output Vsd at the peak of z | 117 mV (slow) |
| step at out on a change to the low range | 566 to 578 mV |
| settling to 1 mV after that change | 0.33 to 0.48 us |
| f0 with every pin open (code 32, high range) | 9.12 MHz (rc_slow_hot) to 13.56 MHz (rc_fast_cold) |
| trimmed code, high range | 7 (rc_fast_cold) to 45 (rc_slow_hot) |

Rows not met and parts not built are listed in signoff/pending, which CI
prints. The design review and its status are in doc/design_review.rst, and each
design failure met so far has a note in doc/failures/.

## 4 Tools

The project needs signoff, the sign-off command of this workplace, besides
ngspice with IHP's OSDI models, GNU make and Python 3 with NumPy and pytest.
signoff judges every figure against the specification's limits and runs the
planted fault. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything still failing is listed in signoff/pending.

## 5 Use

`make filter` runs the trim search at the typical corner and prints the
trimmed code, f0 and Q in both ranges.

`make test` runs the unit tests and `signoff run` on every configuration in
signoff/. Both targets install the Python packages they need.

## 6 Contents

The repository is laid out as in the following table.

| path | content |
|---|---|
| netlist/ | one SPICE subcircuit per block; bias_dac.spice is generated by scripts/gen_bias_dac.py |
| bench/ | ngspice decks, one per bench, and the shared fixture |
| clutchbiquad/ | pole-pair extraction, trim search, noise bench and post-processing |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, their cases and the planted fault |
| doc/ | design review and design-failure notes |
