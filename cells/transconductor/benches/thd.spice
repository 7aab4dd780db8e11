transconductor harmonic distortion
* ----------------------------------------------------------------------------
* thd.spice    output current for a 0.3 V peak sine at 1 kHz
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

.param vout   = 1.65
.param peak   = 0.3
.param freq   = 1k
.param settle = 1
.param kept   = 2
.param points = 256

* timing for the control section
.csparam period = {1 / freq}
.csparam settle = {settle}
.csparam kept   = {kept}
.csparam points = {points}

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib}

* symmetric sine about vcm
vcm   CM    0     {vcm}
vd    VD    0     dc 0 sin(0 {peak} {freq})
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* Trapezoidal integration lets the current in vout ring between time points
* while every node is steady, so the bench integrates with gear.
.option method=gear

* The sine starts from the operating point at V = 0. After the settling
* periods, linearize puts the current on a grid of points per period, and
* the internal step is held to a quarter of the grid so that the linear
* interpolation adds less than 1e-5 of the fundamental.
* thd_post.py reads thd.txt and takes harmonics 2 to 9 over the kept periods.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let step  = period / points
let start = settle * period
let stop  = (settle + kept) * period
let limit = step / 4
tran $&step $&stop $&start $&limit
linearize vout#branch
wrdata thd.txt vout#branch
.endc

.end
