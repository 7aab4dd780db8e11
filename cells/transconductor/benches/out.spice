transconductor output compliance
* ----------------------------------------------------------------------------
* out.spice    output current against OUT voltage
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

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

* swept output
vout  OUT   0     1.65

* out_post.py reads the three sweeps. rout_mohm is the least small-signal
* resistance between 1.2 and 2.7 V. vlow_v and vhigh_v are the edges of the
* interval around 1.65 V over which the resistance stays at or above the
* minimum of the rout row. Each is the worst over V = 0, +0.3 V and -0.3 V.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Tight tolerances, because the output resistance is taken from differences
* of about 10 pA between neighbouring points.
option reltol=1e-6 abstol=1e-15

alter vd dc=0
dc vout 0.2 3.3 0.01
wrdata out_zero.txt i(vout)

alter vd dc=0.3
dc vout 0.2 3.3 0.01
wrdata out_plus.txt i(vout)

alter vd dc=-0.3
dc vout 0.2 3.3 0.01
wrdata out_minus.txt i(vout)
.endc

.end
