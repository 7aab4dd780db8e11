transconductor dc transfer
* ----------------------------------------------------------------------------
* dc.spice    output current against differential input
* ----------------------------------------------------------------------------
.param ib      = 1.42u
.param vout    = 1.65
.param ibscale = 1
.param vcm     = 2.53

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib * ibscale}

* symmetric input, V across vd
vcm   CM    0     {vcm}
vd    VD    0     0
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* Each I_B runs at the common mode that the hand model centres, the middle
* of the input window for |V| up to Vx, and the sweep stops at about 1.5 Vx.
* gm is the central difference over one step either side of V = 0, which is
* point 90 of the 181.
*
* dc_post.py reads dc_full.txt. window_v is the span of V around 0 over which
* the incremental Gm stays within 5% of its value at V = 0. vx_v is 4 I_B/Gm,
* the Vx that satisfies Gm = 2 beta Vx and Vx^2 = 2 I_B/beta with beta1 = beta3.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_B/4
alterparam ibscale = 0.25
alterparam vcm     = 2.33
reset
dc vd -0.45 0.45 0.005
wrdata dc_quarter.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_quarter_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_quarter_uav

* I_B/2
alterparam ibscale = 0.5
alterparam vcm     = 2.41
reset
dc vd -0.63 0.63 0.007
wrdata dc_half.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_half_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_half_uav

* nominal I_B
alterparam ibscale = 1
alterparam vcm     = 2.53
reset
dc vd -0.9 0.9 0.01
wrdata dc_full.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_uav
.endc

.end
