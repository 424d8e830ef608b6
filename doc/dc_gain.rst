.. Table from `make dc-gain-record` (clutchbiquad/model_bench.py --dc-gain) at commit a0568e6, schematics.

LP DC gain
==========

The LP gain at DC falls short of one because the gm_cell's output conductance
g_z loads z inside the integrating loop. With N and P of the dda on in3 the
gain is

    H(0) = 1 / (1 + g_z (G1 + G2) / (G1 gm beta_z))

so it depends on the ratio g_z / gm and not on the capacitors or the range.
Its budget is 0.3 dB below one at the trimmed code of every corner, and the
model must follow the transistor filter within about 0.05 dB.

1 Record
--------

The run `make dc-gain-record` trims each corner on the schematics, reads the
filter's response at the trim sweep's first point (f0/100, where the pole
pair takes off less than 0.001 dB) at the trimmed code, and sets the model's
DC gain at the same code beside it. The model is built from the block benches
of the same corner. The results of the run named in the header are listed in
the following table, in dB.

============  =====  ====  ==========  ===========  ==========
corner        range  code  model (dB)  filter (dB)  difference
============  =====  ====  ==========  ===========  ==========
tt            high   24    -0.185      -0.178       -0.007
tt            low    22    -0.183      -0.176       -0.007
slow          high   34    -0.258      -0.232       -0.026
slow          low    34    -0.258      -0.232       -0.026
fast          high   16    -0.151      -0.148       -0.003
fast          low    12    -0.148      -0.145       -0.003
rc_slow_hot   high   49    -0.266      -0.257       -0.009
rc_slow_hot   low    48    -0.265      -0.256       -0.009
rc_fast_cold  high   8     -0.138      -0.130       -0.008
rc_fast_cold  low    5     -0.134      -0.127       -0.007
============  =====  ====  ==========  ===========  ==========

2 Result
--------

The lowest filter gain is -0.257 dB at rc_slow_hot, inside the 0.3 dB budget,
and the model reads at most 0.026 dB low (slow), inside 0.05 dB. The model is
low at every corner, so its g_z / gm lies slightly above that of the filter.
