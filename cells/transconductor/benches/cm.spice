transconductor common-mode range
* ----------------------------------------------------------------------------
* cm.spice    transconductance against the input common mode
* ----------------------------------------------------------------------------

* I_B
.include $ROOT/cells/transconductor/sizes.spice

.param vout  = 1.65
.param cm    = 0
.param low   = 0.5
.param step  = 0.01

* sweep end for the control section, half a step past VDD so that rounding
* never drops the point at VDD
.csparam low  = {low}
.csparam stop = {vdd + step / 2}
.csparam step = {step}

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib}

* symmetric input, V across vd
vcm   CM    0     {cm}
vd    VD    0     0
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* The inner sweep takes V to -5, 0 and +5 mV at each common mode, so that
* each Gm comes from three neighbouring solutions. Gm is a difference of
* 100 nA on currents of a few uA, so the tolerances are tightened.
* The sweep starts at 0.5 V, where Gm is below 1% of its value. Below it the
* quad is off and every point needed source stepping (9 minutes for three
* conditions against 11 s).
* cm_post.py reads cm.txt.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

option reltol=1e-6 abstol=1e-15

dc vd -0.005 0.005 0.005 vcm $&low $&stop $&step
wrdata cm.txt v(cm) i(vout)
.endc

.end
