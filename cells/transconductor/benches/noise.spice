transconductor input-referred noise
* ----------------------------------------------------------------------------
* noise.spice    noise of the output current, referred to the input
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
vd    VD    0     dc 0 ac 1
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT held through a 0 V sense source
vsense OUT   HELD  0
vout   HELD  0     {vout}

* .noise takes a voltage output only, and the voltage of a held node has no
* noise, so .noise of v(OUT) reads exactly zero without a warning. The H
* element gives the current in vsense as 1 V per A, and it adds no noise.
hsense SENSE 0     vsense 1

* noise_post.py reads noise.txt: the input-referred spectrum in V/rtHz and the
* output current spectrum in A/rtHz, 10 points per decade from 1 Hz to 10 MHz.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

option sparse
noise v(SENSE) vd dec 10 1 10meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
