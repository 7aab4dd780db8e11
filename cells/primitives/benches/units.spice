primitive unit currents
* ----------------------------------------------------------------------------
* units.spice    drain current of every unit of both test rows
* ----------------------------------------------------------------------------

* Near these gate voltages the square law of the fitted mirror units lies
* within 2.7% (NMOS) and 0.8% (PMOS) of the measured sweep at tt, ss and ff
* from -40 to 85 C, so the hand value of unit 1 is close there.
.param vgs_n = 1.2
.param vsg_p = 1.3

Xnmos N1 N1 0 N2 N2 0 N3 N3 0 N4 N4 0 N5 N5 0 0 nmos_row
Xpmos P1 P1 VDD P2 P2 VDD P3 P3 VDD P4 P4 VDD P5 P5 VDD VDD pmos_row

* supply and gate biases
vdd   VDD  0    {vdd}
vbn   BN   0    {vgs_n}
vbp   BP   0    {vdd - vsg_p}

* every unit diode-connected, as the fit sweeps them
vn1   BN   N1   0
vn2   BN   N2   0
vn3   BN   N3   0
vn4   BN   N4   0
vn5   BN   N5   0
vp1   P1   BP   0
vp2   P2   BP   0
vp3   P3   BP   0
vp4   P4   BP   0
vp5   P5   BP   0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vgs_n = v(bn)
let vsg_p = v(vdd) - v(bp)
wrdata units.txt vgs_n vsg_p i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
.endc

.end
