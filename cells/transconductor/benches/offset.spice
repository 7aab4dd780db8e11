transconductor input offset
* ----------------------------------------------------------------------------
* offset.spice    input voltage for zero output current
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

.param vout  = 1.65

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib}

* symmetric input, V across vd
vcm   CM    0     {vcm}
vd    VD    0     0
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* The offset is the V that makes the output current zero, -I(0) / Gm with Gm
* from the points at -5 and +5 mV. Inside the linear window the cubic term
* moves it by less than 1e-5 of itself. The current at V = 0 is a few nA out of
* uA branch currents, so the tolerances are tightened.

.control
set num_threads=1

option reltol=1e-6 abstol=1e-15

dc vd -0.005 0.005 0.005
let current = i(vout)
let input   = v(vd)
let gm      = (current[2] - current[0]) / (input[2] - input[0])
let vos_mv  = -current[1] / gm * 1e3
print vos_mv
.endc

.end
