transconductor common-mode rejection
* ----------------------------------------------------------------------------
* cmrr.spice    differential and common-mode transconductance at 1 Hz
* ----------------------------------------------------------------------------

* I_B and vcm
.include $ROOT/cells/transconductor/sizes.spice

.param vout  = 1.65

Xdut VDD VSS INP INN OUT IBIAS transconductor

* supplies and bias
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias VDD   IBIAS {ib}

* symmetric input, V across vd, each source with its own AC drive
vcm   CM    0     dc {vcm} ac 0
vd    VD    0     dc 0 ac 1
einp  INP   CM    VD 0  0.5
einn  INN   CM    VD 0 -0.5

* OUT at a fixed voltage
vout  OUT   0     {vout}

* The first run drives V and the second the common mode, each with 1 V, so
* that i(vout) is the transconductance of each. The common-mode current turns
* by 0.25 degrees at 1 Hz (schematic, tt 27 C), so both are their DC values.
* gcm_nav keeps its sign, because over mismatch samples the common-mode
* transconductance scatters about zero.

.control
set num_threads=1

ac lin 1 1 1
let gdiff = i(vout)

alter vd acmag = 0
alter vcm acmag = 1
ac lin 1 1 1
let gcm = i(vout)

let gdiff_uav = real(ac1.gdiff) * 1e6
let gcm_nav   = real(gcm) * 1e9
let cmrr_db   = 20 * log10(mag(ac1.gdiff) / mag(gcm))
print gdiff_uav
print gcm_nav
print cmrr_db
.endc

.end
