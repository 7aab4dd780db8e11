transconductor operating point
* ----------------------------------------------------------------------------
* op.spice    supply current at rest
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

.param vout  = 1.65
.param vdiff = 0

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib}

* symmetric input, OUT at a fixed voltage
vinp  INP   0     {vcm + vdiff/2}
vinn  INN   0     {vcm - vdiff/2}
vout  OUT   0     {vout}

.control
set num_threads=1
op
* I_B is drawn from vdd, so -i(vdd) is the current into VDD plus I_B
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc

.end
