nmos bias sink ratios
* ----------------------------------------------------------------------------
* sinks.spice    copy ratios of the bias sinks M15, M16 and MB1
* ----------------------------------------------------------------------------

* I_B
.include $ROOT/cells/transconductor/sizes.spice

* drain of each leg less the reference's drain, 0 in sign-off
.param shift = 0

Xdut VSS IBIAS S1 S2 VBPC bias_sinks

* supplies
vdd   VDD   0     {vdd}
vss   VSS   0     0

* reference, I_B into the diode M17 at IBIAS
ir    VDD   R     {ib}
vr    R     IBIAS 0

* each leg held at IBIAS, the current read by a 0 V source
e15   H15   0     IBIAS 0    1
vm15  H15   T15   0
v15   S1    T15   {shift}
e16   H16   0     IBIAS 0    1
vm16  H16   T16   0
v16   S2    T16   {shift}
eb1   HB1   0     IBIAS 0    1
vmb1  HB1   TB1   0
vb1   VBPC  TB1   {shift}

* sinks_post.py reads sinks_op.txt. MB1 sinks the bias current of VBPC in
* the block, and is held here only so that it loads IBIAS as there.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

option reltol=1e-6 abstol=1e-15

op
let ibias_v = v(ibias)
let s1_v    = v(s1)
let s2_v    = v(s2)
let vbpc_v  = v(vbpc)
let ref_a   = i(vr)
let m15_a   = i(vm15)
let m16_a   = i(vm16)
let mb1_a   = i(vmb1)
wrdata sinks_op.txt ibias_v s1_v s2_v vbpc_v ref_a m15_a m16_a mb1_a
.endc

.end
