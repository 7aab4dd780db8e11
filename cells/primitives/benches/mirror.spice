pmos cascode mirror ratios
* ----------------------------------------------------------------------------
* mirror.spice    copy ratios and output resistance of the PMOS mirror
* ----------------------------------------------------------------------------

* I_B and the bias device sizes
.include $ROOT/cells/transconductor/sizes.spice

* drain of each leg less its reference's drain, 0 in sign-off
.param shift = 0

Xdut VDD OUT D1 D10 D13 D2 VBPC pmos_mirror

* supply
vdd   VDD   0     {vdd}

* references, Ia = I_B out of D1 and D2
vr1   D1    R1    0
ir1   R1    0     {ib}
vr2   D2    R2    0
ir2   R2    0     {ib}

* cascode gate from I_B through MB2 and MB3, as in the block
XMB2  PB2   VBPC  VDD   VDD  sg13_hv_pmos w={mb2_w * 1e-6} l={mb2_l * 1e-6} ng=1 m=1
XMB3  VBPC  VBPC  PB2   VDD  sg13_hv_pmos w={mb3_w * 1e-6} l={mb3_l * 1e-6} ng=1 m=1
ibc   VBPC  0     {ib}

* each leg held at its reference's drain, the current read by a 0 V source
e10   H10   0     D1    0    1
v10   D10   S10   {shift}
vm10  S10   H10   0
e13   H13   0     D2    0    1
v13   D13   S13   {shift}
vm13  S13   H13   0
eout  HOUT  0     D1    0    1
vout  OUT   HOUT  {shift}

* mirror_post.py reads mirror_op.txt and mirror_out.txt. The operating
* point holds OUT at D1. The sweep then sets the gain of eout to 0, so that
* vout alone runs OUT from 1.19 to 2.71 V in 10 mV steps. The tolerances are
* those of the block's out bench, because the resistance comes from
* differences of well under 1 pA between neighbouring points, and wrdata is
* given 15 digits so that such differences survive the file.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

option reltol=1e-6 abstol=1e-15

op
let d1_v   = v(d1)
let d2_v   = v(d2)
let d10_v  = v(d10)
let d13_v  = v(d13)
let out_v  = v(out)
let ref1_a = i(vr1)
let ref2_a = i(vr2)
let m7_a   = i(vm10)
let m8_a   = i(vm13)
let m9_a   = i(vout)
wrdata mirror_op.txt d1_v d2_v d10_v d13_v out_v ref1_a ref2_a m7_a m8_a m9_a

alter @eout[gain] = 0
dc vout 1.19 2.715 0.01
wrdata mirror_out.txt i(vout)
.endc

.end
