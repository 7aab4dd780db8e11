transconductor tuning range
* ----------------------------------------------------------------------------
* tune.spice    transconductance at I_B/16 and at I_B
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

* step 0 runs I_B/16 and step 1 the nominal I_B
.param vout    = 1.65
.param step    = 1
.param ibscale = {step == 0 ? 0.0625 : 1}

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

* Gm at V = 0 is the central difference over -5 and +5 mV at the nominal
* common mode, as in the cm and offset benches. At I_B/16 that difference is
* about 19 nA on branches of 90 nA, so the tolerances are tightened.

.control
set num_threads=1

option reltol=1e-6 abstol=1e-15

* I_B/16
alterparam step = 0
reset
dc vd -0.005 0.005 0.005
let current = i(vout)
let input   = v(vd)
let gm_low_uav = (current[2] - current[0]) / (input[2] - input[0]) * 1e6

* nominal I_B
alterparam step = 1
reset
dc vd -0.005 0.005 0.005
let current = i(vout)
let input   = v(vd)
let gm_high_uav = (current[2] - current[0]) / (input[2] - input[0]) * 1e6

let gm_ratio = gm_high_uav / dc1.gm_low_uav
let gm_low_uav = dc1.gm_low_uav
print gm_low_uav
print gm_high_uav
print gm_ratio
.endc

.end
