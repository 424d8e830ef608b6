#-------------------------------------------------------------------------------
# pole_pairs.toml  analytic responses for the rational pole-pair fit
#-------------------------------------------------------------------------------
# Every response is a unit low-pass pair at f0 and Q, times the parts listed.
# poles are extra real poles and rhp_zero a right-half-plane zero pair, as
# multiples of f0. feed_db is a constant added to the response, in dB of the
# DC gain. doublet puts a pole at that multiple of f0 and its zero
# doublet_gap above it. noise is the rms of a seeded complex factor (1 + e)
# on every point. The sweep runs from f0/100 to 30 f0. A case with a miss is
# an expected failure, kept with its reason.

# Each Q with each set of parasitic poles
[sweep]
q     = [0.5, 0.6, 0.707, 0.8, 0.9]
poles = [[5], [10], [20], [5, 10], [10, 20], [5, 20]]

[[case]]
name     = "feedthrough_42db"
q        = 0.707
feed_db  = -42

[[case]]
name     = "feedthrough_with_pole_at_5"
q        = 0.8
poles    = [5]
feed_db  = -42

[[case]]
name     = "rhp_zero_pair"
q        = 0.707
rhp_zero = 7.5
rhp_q    = 1.0

[[case]]
name     = "rhp_zero_pair_with_poles"
q        = 0.8
poles    = [6, 10]
rhp_zero = 7.5
rhp_q    = 1.0

[[case]]
name     = "doublet_at_f0"
q        = 0.707
doublet  = 1.0
doublet_gap = 0.02

[[case]]
name     = "doublet_below_f0_with_poles"
q        = 0.9
poles    = [5, 10]
doublet  = 0.6
doublet_gap = 0.03

[[case]]
name     = "coarse_grid"
q        = 0.707
poles    = [5, 10]
points_per_decade = 10

[[case]]
name     = "coarse_grid_with_feedthrough"
q        = 0.6
poles    = [10]
feed_db  = -42
points_per_decade = 10

[[case]]
name     = "noise_0p1_pct"
q        = 0.707
poles    = [5]
noise    = 1e-3
seed     = 1

[[case]]
name     = "noise_0p1_pct_coarse"
q        = 0.9
poles    = [5, 20]
noise    = 1e-3
seed     = 2
points_per_decade = 10

[[case]]
name     = "everything_at_once"
q        = 0.8
poles    = [6, 10]
rhp_zero = 7.5
rhp_q    = 0.5
feed_db  = -42
doublet  = 0.8
doublet_gap = 0.03
noise    = 1e-3
seed     = 3

[[case]]
name     = "everything_at_once_coarse"
q        = 0.6
poles    = [5, 10]
rhp_zero = 7.5
rhp_q    = 0.5
feed_db  = -42
doublet  = 1.2
doublet_gap = 0.02
noise    = 1e-3
seed     = 4
points_per_decade = 10
miss     = "at 10 points a decade and 0.1% noise the 2% doublet beside the pair is not resolved, and the pair takes it up: f0 reads 0.4% to 0.7% low over seeds 2 to 7"

[[case]]
name     = "low_range"
f0       = 2.5e6
q        = 0.707
poles    = [20, 40]
rhp_zero = 30
feed_db  = -42

# Near-critical pairs with a mirror doublet beside them, as at the lowest
# codes at rc_slow_hot
[[case]]
name     = "near_critical_doublet_below"
q        = 0.48
poles    = [6, 10]
doublet  = 0.9
doublet_gap = 0.06

[[case]]
name     = "near_critical_doublet_above"
q        = 0.5
poles    = [8]
doublet  = 1.2
doublet_gap = 0.08

[[case]]
name     = "near_critical_wide_doublet"
q        = 0.47
poles    = [7, 11]
doublet  = 0.95
doublet_gap = 0.1
