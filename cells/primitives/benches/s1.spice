nmos s1 copy ratio
* ----------------------------------------------------------------------------
* s1.spice    copy ratio of M11 against M10
* ----------------------------------------------------------------------------

* I_B
.include $ROOT/cells/transconductor/sizes.spice

* drain of the leg less the reference's drain, 0 in sign-off
.param shift = 0

Xdut VSS D10 S1 s1_copy

* supplies
vdd   VDD   0     {vdd}
vss   VSS   0     0

* reference, Ia = I_B into the diode M10 at D10
ir    VDD   R     {ib}
vr    R     D10   0

* M11 held at D10, its current read by a 0 V source
e11   H11   0     D10   0    1
vm11  H11   T11   0
v11   S1    T11   {shift}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

option reltol=1e-6 abstol=1e-15

op
let d10_v = v(d10)
let s1_v  = v(s1)
let ref_a = i(vr)
let m11_a = i(vm11)
wrdata s1_op.txt d10_v s1_v ref_a m11_a
.endc

.end
