#-------------------------------------------------------------------------------
# biquads.toml  analytic responses for the f0 and Q extraction
#-------------------------------------------------------------------------------
# lag is the forward-path phase lag at f0 in rad, given as a pure delay;
# pole is an extra real pole, as a multiple of f0 (0 for none).

[[case]]
name   = "high_range_nominal"
f0     = 10e6
q      = 0.707
gain   = 1.0

[[case]]
name   = "low_range_low_q"
f0     = 2.5e6
q      = 0.495
gain   = 1.0

[[case]]
name   = "high_q_limit"
f0     = 10e6
q      = 0.919
gain   = 0.97

[[case]]
name   = "twice_f0"
f0     = 20e6
q      = 0.707
gain   = 1.0

[[case]]
name   = "excess_phase_0p1_rad"
f0     = 10e6
q      = 0.70
gain   = 1.0
lag    = 0.1

[[case]]
name   = "excess_pole_at_20_f0"
f0     = 10e6
q      = 0.70
gain   = 1.0
pole   = 20
tolerance_pct = 1.0

[[case]]
name   = "dc_gain_0p94"
f0     = 2.5e6
q      = 0.66
gain   = 0.94
lag    = 0.05
