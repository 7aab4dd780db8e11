transconductor dc transfer
* ----------------------------------------------------------------------------
* dc.spice    output current against differential input
* ----------------------------------------------------------------------------

* I_B and the common modes of the three steps
.include $ROOT/cells/transconductor/sizes.spice

* step 0, 1 and 2 run I_B/4, I_B/2 and I_B
.param vout    = 1.65
.param step    = 2
.param ibscale = {step == 0 ? 0.25 : (step == 1 ? 0.5 : 1)}
.param cm      = {step == 0 ? vcm_quarter : (step == 1 ? vcm_half : vcm_full)}

* I_B off nominal for the gm_bias row
.param ib_factor = 1

* I_B for the control section
.csparam bias = {ib * ib_factor}

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib * ibscale * ib_factor}

* symmetric input, V across vd
vcm   CM    0     {cm}
vd    VD    0     0
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* Each I_B runs at its own common mode from sizes.spice. Each sweep first
* finds its own Vx = 4 I_B/Gm from two points beside V = 0 and then ends at
* 1.7 Vx, because at ss 85 C the window closes only near 1.35 Vx (past
* 1.6 Vx on the negative side in the first build), and a sweep that starts
* much further out needs source stepping at -40 C. The sweep is asked to
* stop half a step past its end, so that rounding never drops the last of
* its 181 points.
* gm is the central difference over one step either side of V = 0, which is
* point 90 of the 181.
*
* dc_post.py reads dc_full.txt and dc_bias.txt. window_v is the span of V around 0 over which
* the incremental Gm stays within 5% of its value at V = 0. vx_v is 4 I_B/Gm,
* the Vx that satisfies Gm = 2 beta Vx and Vx^2 = 2 I_B/beta with beta1 = beta3.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_B/4
alterparam step = 0
reset
dc vd -0.001 0.001 0.001
let probe = i(vout)
let end = 1.7 * 4 * bias * 0.25 / ((probe[2] - probe[0]) / 0.002)
let start = -end
let increment = end / 90
let stop = end + increment / 2
dc vd $&start $&stop $&increment
wrdata dc_quarter.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_quarter_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_quarter_uav

* I_B/2
alterparam step = 1
reset
dc vd -0.001 0.001 0.001
let probe = i(vout)
let end = 1.7 * 4 * bias * 0.5 / ((probe[2] - probe[0]) / 0.002)
let start = -end
let increment = end / 90
let stop = end + increment / 2
dc vd $&start $&stop $&increment
wrdata dc_half.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_half_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_half_uav

* nominal I_B
alterparam step = 2
reset
dc vd -0.001 0.001 0.001
let probe = i(vout)
let end = 1.7 * 4 * bias * 1 / ((probe[2] - probe[0]) / 0.002)
let start = -end
let increment = end / 90
let stop = end + increment / 2
dc vd $&start $&stop $&increment
wrdata dc_full.txt i(vout)
let current = i(vout)
let input   = v(vd)
let gm_uav = (current[91] - current[89]) / (input[91] - input[89]) * 1e6
print gm_uav

* I_B as applied, for vx_v in dc_post.py
let applied_ib = bias
print applied_ib > dc_bias.txt
.endc

.end
