nmos s2 and output copy ratios
* ----------------------------------------------------------------------------
* s2.spice    copy ratios and output resistance of M14 and M12
* ----------------------------------------------------------------------------

* I_B and the bias device sizes
.include $ROOT/cells/transconductor/sizes.spice

* the block's nominal output
.param vout = 1.65

* drain of each leg less its hold, 0 in sign-off
.param shift = 0

Xdut VSS OUT D13 S2 VBNC s2_copy

* supplies
vdd   VDD   0     {vdd}
vss   VSS   0     0

* reference, Ia = I_B into the diode M13 at D13
ir    VDD   R     {ib}
vr    R     D13   0

* cascode gate from I_B through MB6 and MB7, as in the block
XMB6  VBNC  VBNC  VBM   VSS  sg13_hv_nmos w={mb6_w * 1e-6} l={mb6_l * 1e-6} ng=1 m=1
XMB7A MB7_1 VBM   VSS   VSS  sg13_hv_nmos w={mb7_w * 1e-6} l={mb7_l * 1e-6} ng=1 m=1
XMB7B MB7_2 VBM   MB7_1 VSS  sg13_hv_nmos w={mb7_w * 1e-6} l={mb7_l * 1e-6} ng=1 m=1
XMB7C MB7_3 VBM   MB7_2 VSS  sg13_hv_nmos w={mb7_w * 1e-6} l={mb7_l * 1e-6} ng=1 m=1
XMB7D VBM   VBM   MB7_3 VSS  sg13_hv_nmos w={mb7_w * 1e-6} l={mb7_l * 1e-6} ng=1 m=1
ibc   VDD   VBNC  {ib}

* M14 held at D13, its current read by a 0 V source
e14   H14   0     D13   0    1
vm14  H14   T14   0
v14   S2    T14   {shift}

* OUT held at the nominal output, not at D13, because MC12 would be in
* triode there
vout  HOUT  0     {vout + shift}
vm12  HOUT  OUT   0

* s2_post.py reads s2_op.txt and s2_out.txt. The sweep runs OUT from 1.19
* to 2.71 V in 10 mV steps, with the tolerances and digits of the mirror
* bench, while S2 stays held.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

option reltol=1e-6 abstol=1e-15

op
let d13_v  = v(d13)
let s2_v   = v(s2)
let out_v  = v(out)
let vbnc_v = v(vbnc)
let n12_v  = v(xdut.n12)
let ref_a  = i(vr)
let m14_a  = i(vm14)
let m12_a  = i(vm12)
wrdata s2_op.txt d13_v s2_v out_v vbnc_v n12_v ref_a m14_a m12_a

dc vout 1.19 2.715 0.01
wrdata s2_out.txt i(vout)
.endc

.end
