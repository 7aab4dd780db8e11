# ----------------------------------------------------------------------------
# nominal.toml    nominal bench conditions of the transconductor
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Supply and output
# ----------------------------------------------------------------------------

[bias]
vdd_v  = 3.3
vout_v = 1.65

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

[stimulus]
peak_v  = 0.3
freq_hz = 1000

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Each dc sweep ends at 1.7 Vx of its own I_B, which the deck finds first.

[dc]
ib_scale = [0.25, 0.5, 1.0]
points   = 181
band     = 0.05

# The cascodes count as saturated while the output resistance stays above
# rout_min_mohm, the minimum of the rout row.

[out]
sweep_v       = [0.2, 3.3]
step_v        = 0.01
vdiff_v       = [0.0, 0.3, -0.3]
range_v       = [1.2, 2.7]
centre_v      = 1.65
rout_min_mohm = 500

# Harmonics 2 to 9 over the kept periods, after the settling ones.

[thd]
settle_periods = 1
kept_periods   = 2
points         = 256

# Gm at each common mode from V = -d, 0 and +d.

[cm]
low_v    = 0.5
step_v   = 0.01
delta_v  = 0.005
band     = 0.05

# Input-referred noise from 1 Hz to 10 MHz, read at at_hz. The 1/f corner is
# where the power density has risen to corner_ratio times the white floor.

[noise]
start_hz          = 1
stop_hz           = 1e7
points_per_decade = 10
at_hz             = 1e4
corner_ratio      = 2

# Differential and common-mode transconductance from AC runs at freq_hz.

[cmrr]
freq_hz = 1

# Gm at V = 0 from V = -d, 0 and +d, at each I_B scale.

[tune]
ib_scale = [0.0625, 1.0]
delta_v  = 0.005
