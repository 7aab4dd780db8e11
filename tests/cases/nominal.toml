# ----------------------------------------------------------------------------
# nominal.toml    nominal bench conditions of the transconductor
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Bias and supply
# ----------------------------------------------------------------------------
# I_B is trimmed so that Gm is 9.7 uA/V at tt and 27 C.

[bias]
ib_a   = 1.42e-6
vdd_v  = 3.3
vcm_v  = 2.4
vout_v = 1.65

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

[stimulus]
peak_v  = 0.3
freq_hz = 1000

# ----------------------------------------------------------------------------
# Hand model of the common-mode window
# ----------------------------------------------------------------------------
# First estimates at tt and 27 C, until the sizing script supplies them.
# With Vx at each I_B and beta ratios from the schematic's W/L (kp_ratio
# converts PMOS to NMOS), the window for |V| up to Vx is
#   low  = vtn + 1.5 Vx + Vx max(sqrt(b3/b15), 2 sqrt(b1/b11))
#   high = vdd - vtp + vtn - 0.5 Vx - 2 Vx sqrt(b1/b5)
# and the dc bench runs each I_B at (low + high) / 2.

[hand]
vtn_v    = 0.82
vtp_v    = 0.69
vx_v     = 0.59
kp_ratio = 3.3

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# The dc sweeps stop at about 1.5 Vx of their own I_B.

[dc]
ib_scale = [0.25, 0.5, 1.0]
vcm_v    = [2.33, 2.41, 2.53]
vmax_v   = [0.45, 0.63, 0.9]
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
