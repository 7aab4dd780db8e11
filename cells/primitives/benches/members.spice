made-up array members against their schematic
* ----------------------------------------------------------------------------
* members.spice    made-up array currents against the schematic copy
* ----------------------------------------------------------------------------

* I_B, and the schematic of each made-up array under its own name
.include $ROOT/cells/transconductor/sizes.spice
.include $ROOT/build/primitives/nmos_array_reference.cir
.include $ROOT/build/primitives/pmos_array_reference.cir

Xnmos    GNA GNB NA1 DNA NB1 DNB 0 nmos_array
Xnref    DRA DRB RA1 DRA RB1 DRB 0 nmos_array_reference
Xpmos    GP  DPA DPB VDD pmos_array
Xpref    DQA DQA DQB VDD pmos_array_reference

* supply
vdd   VDD  0    {vdd}

* schematic copies: each NMOS member and PMOS member MA a diode at I_B,
* and MB of the PMOS copy held at the drain of MA
ira   VDD  DRA  {ib}
irb   VDD  DRB  {ib}
iqa   DQA  0    {ib}
eqb   HQB  0    DQA  0    1
vqb   HQB  DQB  0

* every drawn member at the gate and drain voltages of its copy, its
* current read by a 0 V source
egna  GNA  0    DRA  0    1
egnb  GNB  0    DRB  0    1
ena   HNA  0    DRA  0    1
vna   HNA  DNA  0
enb   HNB  0    DRB  0    1
vnb   HNB  DNB  0
egp   GP   0    DQA  0    1
epa   HPA  0    DQA  0    1
vpa   DPA  HPA  0
epb   HPB  0    DQA  0    1
vpb   DPB  HPB  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

option reltol=1e-6 abstol=1e-15

op
let n_ma_a   = i(vna)
let n_mb_a   = i(vnb)
let n_ref_ma = @ira[dc]
let n_ref_mb = @irb[dc]
let p_ma_a   = i(vpa)
let p_mb_a   = i(vpb)
let p_ref_ma = @iqa[dc]
let p_ref_mb = -i(vqb)
wrdata members_op.txt n_ma_a n_mb_a n_ref_ma n_ref_mb p_ma_a p_mb_a p_ref_ma p_ref_mb
.endc

.end
