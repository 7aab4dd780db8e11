..  ---------------------------------------------------------------------------
..  primitives.rst    primitive test layouts and their units bench
..  ---------------------------------------------------------------------------

Primitive test layouts
======================

1. Rows
-------

Two test rows exercise the unit MOS and the guard ring: nmos_row holds five
sg13_hv_nmos units inside a ptap ring, and pmos_row five sg13_hv_pmos units
inside an ntap ring. cells/primitives/layouts.py draws both with their
netlists, and `make primitives` writes them to build/primitives. The units
of each row are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 54

   * - Unit
     - nmos_row (W/L µm, fingers, series)
     - pmos_row (W/L µm, fingers, series)
     - Purpose
   * - 1
     - 8/10, 1, 1
     - 10/10, 1, 1
     - fitted mirror unit, read from beta_vt.toml
   * - 2
     - 2/1, 3, 1
     - 10/0.5, 3, 1
     - several fingers
   * - 3
     - 0.3/0.45, 1, 1
     - 0.3/0.4, 2, 2
     - least width and length
   * - 4
     - 1/0.5, 2, 3
     - 2/0.4, 1, 1
     - series gates (NMOS), equal pair (PMOS)
   * - 5
     - 2/1, 3, 1
     - 2/0.4, 1, 1
     - equal pair with unit 2 (NMOS) or unit 4 (PMOS)

2. Units bench
--------------

cells/primitives/benches/units.spice runs every unit of both rows
diode-connected, the NMOS units at a gate voltage of 1.2 V and the PMOS
units at a source-gate voltage of 1.3 V, with sources and bulks on the
rails. units_post.py prints every unit's current and the four figures of
the table below. It finds the fitted unit and the equal pair of each row from
the row's netlist, and takes β and VT of the fitted unit at the run's corner
and temperature from beta_vt.toml. The hand value is the square law of the
fit, (W/L)·β/2·(Vgs − VT)².

.. list-table::
   :header-rows: 1
   :widths: 18 32 20 30

   * - Row
     - Figure
     - Limit
     - Origin of the limit
   * - nmos_unit
     - unit 1 current over its hand value
     - 0.95 to 1.05
     - square law within 2.7% of the refined law at 1.2 V, extraction under 1%
   * - pmos_unit
     - unit 1 current over its hand value
     - 0.95 to 1.05
     - square law within 0.8% of the refined law at 1.3 V, extraction under 1%
   * - nmos_pair
     - unit 2 current over unit 5 current
     - 0.99 to 1.01
     - the size tolerance of LVS
   * - pmos_pair
     - unit 4 current over unit 5 current
     - 0.99 to 1.01
     - the size tolerance of LVS

The gate voltages were chosen where the fitted square law lies closest to
the refined law of the same fit over tt, ss and ff at −40, 27 and 85 °C. The
square law departs from the sweep by 8% to 14% rms over the whole fitted
range, so at other gate voltages the limit would have to be wider. The
densities there are 14 to 24 µA per square (NMOS) and 4.5 to 7.0 µA per
square (PMOS), inside the fitted ranges.

Units 2 to 4 of the NMOS row and 2 and 3 of the PMOS row have no fitted law,
so their currents are printed and judged by no row. A unit drawn with a
finger or a series gate missing in both its layout and its netlist passes
LVS, and is caught by these rows only where it is unit 1 or one of a pair.

3. Figures
----------

`signoff run signoff/primitives.toml` on commit fec8520 ended in SIGNOFF
PASS, with DRC, LVS and RC extraction of both rows and the units bench on
the extracted netlists at tt, ss and ff, each at −40, 27 and 85 °C. The
ratios are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Row
     - tt −40
     - tt 85
     - ss −40
     - ss 85
     - ff −40
     - ff 85
   * - nmos_unit
     - 1.0023
     - 0.9984
     - 0.9828
     - 0.9875
     - 1.0267
     - 1.0111
   * - pmos_unit
     - 1.0030
     - 1.0018
     - 0.9967
     - 0.9942
     - 1.0081
     - 1.0087

At 27 °C the ratios are 1.0004 (tt), 0.9864 (ss) and 1.0169 (ff) for the
NMOS unit and 1.0019, 0.9948 and 1.0082 for the PMOS unit. Both pair ratios
were 1 to the six printed digits at every condition. The CI run of commit
cfcc000 (``bash .ci/run`` on a fresh clone, two cores) gave the same figures
to every digit.

`signoff sim signoff/primitives.toml units`, run at each corner and at the
three temperatures on the extracted and on the schematic netlists (same
sources), shows the effect of extraction. Unit 1 lost 0.06% to 0.10% of its
current (NMOS) and 0.02% to 0.04% (PMOS). The widest units lost more: NMOS
unit 2 (6 µm of gate at 1 µm, 116 µA at tt 27 °C) 0.48% to 0.98%, and PMOS
unit 2 (30 µm at 0.5 µm, 446 µA at tt 27 °C) 2.0% to 3.2%.

4. Checks of the bench
----------------------

tests/test_units_post.py compares the hand values with a hand calculation
(14.519 µA for the NMOS unit and 5.4571 µA for the PMOS unit at tt 27 °C,
11.645 µA for the NMOS unit at ss 85 °C). It runs the deck on the schematic
rows at tt 27 °C and compares unit 1's current with the refined law of its
fit, within 0.5%. It also feeds the post missing, garbled and non-positive
currents, a condition with no fit, a row whose unit 1 has no fit, and pairs
of unequal current in both orders.

5. Matched array
----------------

harlin/matched_array.py draws the units of several devices of one type and
one gate length in interleaved rows. Its input is the unit (device type, L
and fingers), the members and one pattern string per row. A member is a
device of series stages of parallel units, with a W of its own, its drain,
gate and source nets and a capital letter. In a pattern each letter places
one unit of its member and d places a dummy unit. Every row starts and ends
with a dummy and all rows hold the same number of units. interleave() builds
symmetric patterns from the unit counts, so that a member may have more
units than its partner. Each member also has a W of its own, which is what
the M3 fault changes: tests/faults/m3_width.patch doubles m3_w in the sizes
file (8/10 µm units in place of 4/10 µm) and leaves m3_parallel at one.

Every stage of a member is one named net (M5_1 between the first and second
stage of M5), and every parallel unit of that stage joins it, as in the
schematic. By default the first units of a member in reading order form
stage 1, the next stage 2, and a member can give its own order of stages.
A member can also have units drawn mirrored, with the drain column on the
left, so that two members can be each other's mirror image with stage nets
of equal length. The table below gives how a row is drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Drawing
   * - unit
     - its own Activ, 0.34 µm of source and drain beyond the gate as in the
       kit's PCell, with a gate head of one contact row on one side, and
       0.34 µm of Activ space to the next unit
   * - tracks
     - horizontal Metal2 of 0.2 µm at a pitch of 0.41 µm (Mn.a and Mn.b),
       all of one length across the array, and a bulk rail of 0.62 µm with
       0.24 µm beside it (Mn.e)
   * - stage segments
     - a stage net of a member with one unit per stage joins two risers in
       one band, so it is drawn as a segment between them, and segments
       that stay two contact columns apart share one track
   * - bands
     - source and drain tracks on one side of a row, gate tracks on the
       other; neighbouring rows face each other and share that band where
       every column of both rows carries the same nets, because their
       risers meet in it. Each array takes the orientation of its lowest
       row that gives the lower cell
   * - risers
     - vertical Metal1 of 0.21 µm from each contact column or gate head to
       its track. On a signal track the two Via1 cuts stand side by side
       on a Metal1 pad of 0.70 × 0.21 µm, and two facing columns of one net
       share a pad with one cut each. On a rail the two cuts are stacked
   * - gate strap
     - the gate track of a row joins the gates of every member on that net
   * - dummies
     - gate joined to source and drain. An end dummy reaches the bulk
       sideways on Metal1, through the bar, the ring or a tie column, so no
       band carries the bulk net for dummies alone
   * - tie columns
     - a contacted tap column across the array wherever a unit would lie
       more than 19 µm from a tie (LU.a and LU.b), placed symmetrically,
       with one more after the last unit where the ring lies out of reach.
       The distance along a row is taken to the drawn ring side. A row
       without a ring has a column at each end
   * - bulk bars
     - a Metal1 column at each end joins every bulk rail to the ring, so
       the drop along a rail is least at the middle of the row
   * - jumpers
     - a net with tracks in several bands is joined by a Metal3 column over
       the middle of the lowest array, with two Via2 cuts side by side on
       a Metal3 pad on each track

Tracks in a band follow the order of the members and, within a member, the
order source, stages, drain, so the tracks of matched members stand in the
same order. A member with an odd share of a row cannot sit symmetrically in
it, so interleave() gives such rows in pairs, the second reversed, and
refuses an odd number of them. The same rule holds for patterns given by
hand, except for a member of one unit, such as a cascode. A bad description
raises an error that names its cause: an unknown letter, a unit count that
differs from the pattern, rows of unequal width, a row without end dummies,
an odd share without its reversed partner row, a letter or name given
twice, a W or L outside the kit's range, a stage or mirror string of the
wrong length, a stage net that is also a terminal net, two members on one
drain net where the schematic shares no drain, and a unit so wide that no
tie column keeps it within reach. tests/test_matched_array.py and
tests/test_tie_reach.py cover each of them. The second measures every drawn
cell, the largest distance from unit Activ (Activ that a gate crosses) to
tap Activ, which must stay under 20 µm.

6. Cascode mirror and the block's groups
----------------------------------------

cascode_mirror() draws the mirror members in one array and places the
cascodes of the legs as a second array beside the lowest mirror row, in the
same zone and bands, in one well and one guard ring. A tie column stands
between the two. Every cascode's source must be the drain of a mirror
member, and the cascodes must stand in the order in which their legs first
appear in the mirror's first row. cells/primitives/layouts.py reads the
block's netlist, forms the stacks of series and parallel units of each
device (harlin/netlist.py), and draws every mirror group of the block as a
test cell of signoff/primitives.toml. The groups are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 14 14

   * - Cell
     - Devices
     - Rows
     - Size (µm)
     - Area (µm²)
   * - pmos_mirror
     - M5 to M9, cascodes MC5 to MC9
     - 4 of 17 units, the cascodes 7 beside the lowest
     - 208.7 × 62.8
     - 13,113
   * - bias_sinks
     - M17, M15, M16 and MB1
     - 1 of 18 units
     - 200.7 × 15.8
     - 3,179
   * - s1_copy
     - M10 and M11
     - 1 of 10 units
     - 112.6 × 13.8
     - 1,552
   * - s2_copy
     - M13, M14 and M12, cascode MC12
     - 1 of 14 units, the cascode 3 beside it
     - 174.9 × 18.3
     - 3,192

The PMOS mirror has 60 units of 10/10 µm, and a single row would be 680 µm
long, so it is drawn in four rows of about 200 µm. Stage 1 of every member
fills the upper two rows and stage 2 the lower two. Each member has three
units in a row, one of them in a middle run, and the second row of each
pair is the first reversed, so every leg shares the centroid of its
reference stage by stage in both axes. The reversed row faces its partner
across the gate band, where M5, M7 and M9 on D1 and M6 and M8 on D2 agree
column by column, because the middle run D1 D2 D1 D2 D1 reads the same
both ways. Its middle rows lie more than 19 µm from the ring, so seven tie
columns are placed across it, the last between the mirror and its
cascodes.

The NMOS devices have one unit per stage, four stages each, so no row can
give a device's stages one centroid. Their patterns, stage orders and
mirrored units are given in cells/primitives/layouts.py. They were found by
a search outside the repository over the per-unit sensitivities of `make
gradient` at tt 27 °C, ss −40 °C and ff 85 °C, under three conditions:
each group's weighted sum stays below 1 µV at 1 mV/mm at all three, every
member has two of its four units mirrored, and the stage nets of every pair
that a bench compares (M15 and M16 with M17, M11 with M10, M14 and M12 with
M13) run the same lengths. The third condition matters because a 0.2 µm
stage track of unequal length moves a ratio by about 0.008% per 11 µm,
against a 0.025% row. The rows are given in the table below, in which A to
D name the devices in the order of the table above.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Cell
     - Row
     - Stage order and mirrored units, left to right
   * - bias_sinks
     - dBACCBABDCDAACBDDd
     - M17 2314 / 1010, M15 3241 / 0101, M16 4132 / 1010, MB1 1234 / 1001
   * - s1_copy
     - dBAAABBABd
     - M10 1423 / 0101, M11 4312 / 1100
   * - s2_copy
     - dBBAACCBBAACCd
     - M13, M14 and M12 each 1423 / 0101

Each cell passed drc, lvs and pex in `signoff run
signoff/primitives.toml` on commit d69cade, which also gave the areas of
the table. Section 13 compares them with the cells as first drawn.

Two made-up arrays cover shapes that the block does not use. nmos_array
has two fingers per unit at the least NMOS length (0.45 µm), members of
2 µm and 1 µm, and two rows (ABBA over BAAB) whose facing columns carry
other nets, so each row keeps its own band. pmos_array has three fingers
at the least PMOS length (0.4 µm), one unit of each member in a row, in a
reversed pair of rows (AB over BA). It had three rows of AB, BA and AB
until the odd-share rule came in. Their netlists are written from the
members alone, stage by stage, and not from the drawn plan, and they hold
16 and 12 devices. Both passed drc, lvs and pex in the run named above.
LVS compares the layout with the group's instances copied from the block
netlist, so pmos_mirror, with two stages
of six parallel units per device, is the test layout with series and
parallel both above one.

7. Cascode mirror bench
-----------------------

7.1 Cell
~~~~~~~~

The test cell pmos_mirror holds the block's PMOS mirror, M5 to M9 with
their low-voltage cascodes MC5 to MC9, copied unit for unit from the
block's schematic. Each of M5 to M9 is two series stages of six parallel
10/10 µm units, and each cascode is one 10/1 µm unit with its gate on VBPC.
M5 takes I1 as a diode through MC5, whose drain D1 is the gate of M5, M7
and M9. M7 copies I1 to D10 and M9 copies it to OUT. M6 takes I2 through
MC6 at D2, and M8 copies it to D13. The ports are given in the table below,
in the order of the cell's subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - VDD
     - sources and bulks of every device
   * - OUT
     - drain of MC9, the copy of I1 by M9
   * - D1
     - drain of MC5 and gate of M5, M7 and M9, the reference of I1
   * - D10
     - drain of MC7, the copy of I1 by M7
   * - D13
     - drain of MC8, the copy of I2 by M8
   * - D2
     - drain of MC6 and gate of M6 and M8, the reference of I2
   * - VBPC
     - gate of every cascode

The layout of the cell is that of section 6.

7.2 Bench
~~~~~~~~~

cells/primitives/benches/mirror.spice draws Ia = I_B out of D1 and D2 with
ideal current sources, each through a 0 V source that reads it. I_B is read
from sizes.spice (1.445 µA), which is the branch current of the block at
V = 0. VBPC is made as in the block, by MB2 and MB3 sized from sizes.spice
and fed with I_B. D10 and OUT are held at the voltage of D1 and D13 at that
of D2, each by a unity VCVS in series with a 0 V source that reads the
leg's current. After the operating point the gain of the VCVS at OUT is set
to 0, and OUT is swept from 1.19 to 2.71 V in 10 mV steps while D10 and D13
stay held. mirror_post.py prints the figures of the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - m7_ratio, m9_ratio
     - current of M7 and of M9 over the reference current at D1
   * - m8_ratio
     - current of M8 over the reference current at D2
   * - m7_error_pct, m9_error_pct, m8_error_pct
     - each ratio less 1, in percent
   * - rout_mohm
     - least output resistance of the M9 leg between 1.2 and 2.7 V

The output resistance is taken from central differences of the swept
current by the same code as the block's rout row, over the same range. The
deck's parameter shift moves the drain of every leg away from its
reference's drain. It is 0 in sign-off and is set only by the tests.

7.3 Rows and limits
~~~~~~~~~~~~~~~~~~~

Every limit is derived from a row of the block. The rows are run at tt, ss
and ff, each at −40, 27 and 85 °C, and are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 22 36

   * - Row
     - Figure
     - Limit
     - Origin of the limit
   * - m7_error, m9_error, m8_error
     - mirror.m7_error_pct, m9_error_pct, m8_error_pct
     - −0.025% to 0.025%
     - systematic offset under a tenth of the 2 mV offset limit
   * - m7_sigma, m9_sigma, m8_sigma
     - the same, sigma of 40 fixed-seed samples
     - at most 0.34%
     - the offset sigma of the block stays within 2 mV
   * - m9_rout
     - mirror.rout_mohm
     - at least 1000 MΩ
     - OUT keeps the 500 MΩ of the block's rout row

The hand values below are those of hand.py on commit 49a7fa8. The sigma of
a ratio is √2 times the device error that its offset estimate uses, and
gm/Id is that of the fitted law at Ia.

A copy of I1 or I2 that is off by a fraction e moves the block's input
offset by Vx·e/4. M7 and M9 enter once, and M8 twice because its copy
feeds both S2 and, through M13 and M12, OUT. Vx is largest at ss 85 °C,
0.691 V in the budget table of the sizing script (Transconductor hand
analysis and sizing, section 5).

The offset row judges the spread of the offset alone, so a systematic
ratio error would pass the block unseen while it shifts the offset of every
part alike. That shift is held to a tenth of the 2 mV limit, so that a
part at the limit has an rms offset of at most 2.01 mV. With all three legs
at the limit and adding, the shift is ``Vx·(|e7| + |e9| + 2·|e8|)/4 = Vx·e``,
which allows e up to 0.2 mV / 0.691 V = 0.029%. The rows take 0.025%. At
the largest gm/Id of the mirror in the hand analysis (10.9 V⁻¹ at
ff −40 °C) that is a difference of 23 µV between the source-gate voltages
of two legs, which the differences along the layout's source wiring must
stay below.

In the same budget table the block's offset sigma at ss 85 °C is 1.44 mV,
and M5 to M9 give 24.9% of its variance (0.72 mV). The rest, 1.25 mV,
leaves the mirror √(2² − 1.25²) = 1.56 mV. M5, M6 and M8 count twice and M7
and M9 once, so the mirror's part of the offset is Vx/4·√7 times the sigma
of one ratio. That sigma may therefore reach 4 × 1.56 mV / (691 mV × √7) =
0.341%, about 2.2 times its hand value of 0.157% at that condition. The
samples are run at every corner, as for the block's offset row, because
the largest sigma is at ff −40 °C. On the schematic one corner's 120
samples and three nominal runs took 22 to 23 s on three cores.

OUT sees the M9 leg in parallel with the M12 leg, and the block's rout row
asks at least 500 MΩ of the pair, so each leg must give at least 1000 MΩ.

Each limit catches a fault of the drawn cell, as the table below shows.
The tests of section 7.5 plant all three at tt 27 °C. The first two were
also run at all nine conditions, by the deck and its post on edited copies
of the schematic cell on commit c23949b, which gave the ranges.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Figure
     - Row that fails
   * - one unit of M9's drain stage left out
     - m9_error_pct −9.166% to −9.163%
     - m9_error
   * - M9's drain stage wired to OUT, bypassing MC9
     - m9_error_pct +0.090% to +0.147%, rout_mohm 336 to 351 MΩ
     - m9_error, m9_rout
   * - every unit drawn 5/5 µm instead of 10/10 µm
     - sigma 0.35%, 0.46% and 0.27% at tt 27 °C
     - m7_sigma, m9_sigma

7.4 Figures
~~~~~~~~~~~

`signoff run signoff/primitives.toml` on commit 5f4625f ended in SIGNOFF
PASS, with the bench on the RC-extracted cell at tt, ss and ff, each at
−40, 27 and 85 °C. It took 3 min 55 s on two cores, 234 s of it in the
spec check. The figures are given in the table below, errors and sigmas in
percent and the resistance in MΩ.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Condition
     - m7 error
     - m9 error
     - m8 error
     - m7 sigma
     - m9 sigma
     - m8 sigma
     - rout_mohm
   * - tt −40 °C
     - −0.0035
     - −0.0043
     - −0.0024
     - 0.170
     - 0.192
     - 0.248
     - 85,195
   * - tt 27 °C
     - −0.0030
     - −0.0037
     - −0.0021
     - 0.145
     - 0.163
     - 0.211
     - 61,969
   * - tt 85 °C
     - −0.0027
     - −0.0033
     - −0.0019
     - 0.128
     - 0.144
     - 0.186
     - 33,312
   * - ss −40 °C
     - −0.0034
     - −0.0042
     - −0.0024
     - 0.167
     - 0.188
     - 0.242
     - 84,209
   * - ss 27 °C
     - −0.0030
     - −0.0036
     - −0.0021
     - 0.143
     - 0.160
     - 0.207
     - 60,078
   * - ss 85 °C
     - −0.0026
     - −0.0032
     - −0.0018
     - 0.126
     - 0.141
     - 0.182
     - 31,494
   * - ff −40 °C
     - −0.0035
     - −0.0043
     - −0.0025
     - 0.174
     - 0.196
     - 0.253
     - 86,442
   * - ff 27 °C
     - −0.0030
     - −0.0037
     - −0.0021
     - 0.148
     - 0.166
     - 0.215
     - 63,694
   * - ff 85 °C
     - −0.0027
     - −0.0033
     - −0.0019
     - 0.131
     - 0.146
     - 0.189
     - 34,854

After extraction every leg carries 0.002% to 0.004% less than its
reference, a seventh of the 0.025% limit or less. On the schematic the
errors were below 2.1e-8%, so this is the wiring of the layout. The
largest sigma is 0.253% (M8 at ff −40 °C), against the limit of 0.34%.
The least resistance of the M9 leg lies at 2.7 V and is 31 to 86 GΩ.

The same bench on the schematic netlist, `signoff sim
signoff/primitives.toml mirror --schematic` at each corner on commit
c23949b, gave the sigmas of the table below. The extracted netlist orders
its devices differently, so the 40 samples draw other values for the same
seeds and the sigma of each leg moves by up to 60%. Pooled over the three
legs the sigma at tt 27 °C was 0.181% on the schematic and 0.175% after
extraction, against the hand value of 0.182%.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Condition
     - m7 sigma
     - m9 sigma
     - m8 sigma
     - Largest error
     - rout_mohm
     - rout_mohm at 1.65 V
   * - tt −40 °C
     - 0.202%
     - 0.265%
     - 0.157%
     - 1.4e-8%
     - 85,506
     - 184,832
   * - tt 27 °C
     - 0.173%
     - 0.226%
     - 0.133%
     - 8.7e-9%
     - 62,041
     - 198,604
   * - tt 85 °C
     - 0.153%
     - 0.199%
     - 0.117%
     - 1.2e-8%
     - 33,298
     - 180,127
   * - ss −40 °C
     - 0.198%
     - 0.260%
     - 0.153%
     - 2.1e-8%
     - 84,284
     - 185,823
   * - ss 27 °C
     - 0.170%
     - 0.222%
     - 0.130%
     - 1.5e-8%
     - 60,087
     - 199,444
   * - ss 85 °C
     - 0.150%
     - 0.195%
     - 0.114%
     - 9.0e-9%
     - 31,523
     - 182,378
   * - ff −40 °C
     - 0.206%
     - 0.271%
     - 0.160%
     - 1.4e-8%
     - 86,634
     - 184,360
   * - ff 27 °C
     - 0.176%
     - 0.230%
     - 0.136%
     - 3.4e-9%
     - 63,703
     - 197,817
   * - ff 85 °C
     - 0.156%
     - 0.203%
     - 0.119%
     - 1.0e-8%
     - 34,852
     - 177,823

On the schematic every leg copied its reference to within 2.1e-8%, which
is numerical residue because each leg is drawn and held exactly as its
reference. The resistance at 1.65 V came from the same deck run directly
with ngspice at each condition on the same commit. The 40 samples gave the
same sigmas, to every printed digit, as seeds 1 to 40 in the tests.

The three legs must not be told apart by their 40-sample sigmas. A sigma
from 40 samples scatters by about 11% at one sigma, and M7 and M9 share M5,
so the differences between legs in both tables above are sampling scatter
and say nothing about the layout. With 200 samples of the extracted cell
the three legs come out equal, as the table below shows. The runs were
`signoff sim signoff/primitives.toml mirror --samples 200` at tt 27 °C and
ff −40 °C on commit c856a84, whose mirror cell is that of 5f4625f.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Condition
     - m7 sigma
     - m9 sigma
     - m8 sigma
     - Pooled
   * - tt 27 °C
     - 0.182%
     - 0.187%
     - 0.177%
     - 0.182%
   * - ff −40 °C
     - 0.218%
     - 0.224%
     - 0.212%
     - 0.218%

7.5 Checks of the bench
~~~~~~~~~~~~~~~~~~~~~~~

tests/test_mirror_post.py feeds the post made-up runs. Ratios are taken
just inside and just outside each limit of the error rows, and a sweep
just either side of 1000 MΩ. Two dips of unequal resistance are given in
both orders, unequal references in both orders, and dips just inside and
just outside the range. Missing files, a missing folder, other vector
names, nan, a second row, a short row, no header, an empty file, a
non-positive current and a sweep that is short or runs backward must all
fail.

tests/test_mirror_hand.py builds the cell from the block's schematic and
runs the bench and its post as sign-off does. It holds the ports of the
deck to those of the grouping and MB2 and MB3 of the deck to those of the
block. The sigma of 40 fixed-seed samples at tt 27 °C is held to the
Pelgrom value of the kit's mismatch parameters, 0.182% for the ratio of two
devices, within 25% pooled over the legs and 40% for each leg. A second
deck holds the legs with plain sources at the drain voltages the bench
found and works out the error in ngspice. At equal drains both decks give
under 1e-6%. With every leg's drain 1 V below its reference's they agree
to 1e-3 of the error, 3.98e-4%, so a factor of 2 or a ratio taken the
wrong way round fails. The three faults of section 7.3 are planted at tt
27 °C, and each must fail its rows. The two test files ran in 16 to 20 s on
three cores.

8. Cascode mirror peer test
---------------------------

8.1 Comparison
~~~~~~~~~~~~~~

The cascode mirror of a block group is compared with the same devices drawn
from the kit's SG13_dev PCells. Both layouts are extracted with the kit's
KLayout LVS deck (net only, deep mode), and the two device lists must hold
identical devices on identical nets.

The own side is the group's primitive, built by cascode_mirror from the
arrays that cells/primitives/layouts.py makes from the block netlist. It is
placed in a top cell with a Metal2 text and pin on one track of every net,
the bulk net included. The peer is drawn by tests/peer_array_pcell.py from
the schematic instances of the group (harlin.netlist) and the own arrays'
dummy units. Every unit is an nmosHV or pmosHV PCell in one row, and every
terminal is taken on Metal1 to a Metal2 track of its net through two Via1
cuts. Every track carries the same text and pin as on the own side. The
bulk is closed by a harlin guard ring drawn in the script and joined to the
bulk track, and the PCells are flattened into the peer's top cell.

harlin.peer reads each extracted netlist with the nets of every device and
flattens it. A net is named in the circuit where it is made, so a net that
reaches the top cell carries its label. Parallel devices of one model and
length on the same gate, bulk and pair of source and drain nets are merged
on both sides, as the deck merges them within one circuit, with W, AS, AD,
PS and PD summed. Source and drain are interchangeable. A device fails if it
has no partner on the same nets, if its W, L, AS, AD, PS or PD differs from
its partner's by more than 1 ppm, or if it is on a net without a name.
Because parallel units are compared by their sums, a width moved between
two units of one stage is not seen here. The unit MOS peer test compares
single units.

The groups compared are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 26 16

   * - Group
     - Devices
     - Units
     - Dummy units (W/L µm)
     - Merged devices
   * - pmos_mirror
     - M5 to M9, MC5 to MC9
     - 65
     - 8 of 10/10, 2 of 10/1
     - 15
   * - s2_copy
     - M13, M14, M12, MC12
     - 13
     - 2 of 8/10, 2 of 10/4
     - 13

Both groups match. Each merged device is one series stage of a mirror
device or one cascode, and each group's count equals the stages of its
schematic stacks.

8.2 Dummy units
~~~~~~~~~~~~~~~

A dummy unit has gate, source, drain and bulk on the bulk net, and the peer
draws every dummy of the own arrays as a PCell tied that way. The deck drops
a MOS device whose four terminals share one net, but only where that net is
made in the device's own circuit. The own array draws its units in the
primitive's cell and the peer is flat, so both extractions lose every dummy.
For pmos_mirror each side holds 15 devices, none with its four terminals on
one net, and the total W on each side equals that of the schematic units
alone. The same holds for s2_copy.

Where the PCells are kept as cells of their own and shorted in the parent
cell, the deck keeps each dummy as a device with all four terminals on the
bulk net. A peer of four pmosHV PCells (two dummies) extracts to four
devices in that form. The peer must therefore be flattened for as long as
the own array draws its units flat. Note that a dummy missing from or added
to the own array cannot be seen by this comparison.

8.3 Cases that must fail
~~~~~~~~~~~~~~~~~~~~~~~~

Three faulty own layouts are compared with the same peer extraction of
pmos_mirror, and each must fail. They are described in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Case
     - Fault
     - Comparison
   * - open leg
     - every Via1 cut on the tracks of P7 removed from a copy of the built
       layout
     - drains of M7 and the source of MC7 on nameless nets
   * - one unit each
     - patch tests/faults/mirror_drain_swap.patch, applied to a copy of
       harlin/: the first final-stage unit of M5 and of M6 in the lowest
       mirror row trade drain tracks
     - P5 and P6 joined into one net
   * - facing units too
     - patch tests/faults/mirror_drain_swap_pair.patch: the same trade, and
       the units in the same columns of the facing row trade as well
     - four units of M5 on P5 and two on P6, and the same for M6

Facing rows of the mirror share their source and drain band, and the units
in one column of the two rows reach it through risers that meet. The array
shares a band only where every column of the two rows carries the same nets
(section 5), so a drain moved by a generator fault after that choice joins
the two drain nets, as the second case shows. The third case moves both units of the column, so that no nets
are joined and the legs are exchanged cleanly. Exchanging two equal units
together with all their wiring gives the same circuit, which no extraction
can see, so the exchange is planted as a generator fault in a copy.

8.4 Run times
~~~~~~~~~~~~~

The extraction times in the table below were measured by
``PYTHONPATH=$PWD taskset -c 5,6 python3 -m pytest -q -s tests/test_peer_mirror.py``
on commit be18e54, one thread per extraction. The whole file took 51 s,
of which 24 s were the eight extractions.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Extraction
     - Time (s)
   * - peer pmos_mirror (75 PCells)
     - 3.5
   * - own pmos_mirror
     - 3.5
   * - peer s2_copy (17 PCells)
     - 3.3
   * - own s2_copy
     - 3.1
   * - peer of four PCells kept as cells
     - 2.4
   * - own pmos_mirror, open leg
     - 2.9
   * - own pmos_mirror, one unit each
     - 2.6
   * - own pmos_mirror, facing units too
     - 2.9

9. Generation benchmark
-----------------------

`make bench-primitives` times the drawing of a matched array of 100 PMOS
units of 10/10 µm (five members in two rows) and of the block's PMOS mirror
(65 devices) with Harlin, and the placement of SG13_dev PCells for the same
devices, three times each in a new layout. It is not a test. On commit
d69cade, on one core, it printed the figures of the table below (first and
best of the three runs). The array case had four members in one row until
the odd-share rule refused a share of 25.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Harlin (s)
     - PCells (s)
     - PCells over Harlin
   * - 100 units, first run
     - 0.219
     - 0.010
     - 0.05
   * - 100 units, best run
     - 0.219
     - 0.008
     - 0.04
   * - PMOS mirror, first run
     - 0.173
     - 0.010
     - 0.06
   * - PMOS mirror, best run
     - 0.172
     - 0.009
     - 0.05

The two sides do different work. Harlin draws every unit flat with its
risers, tracks, vias, tie columns and ring, and plans each array in both
orientations, while the PCells are placed unwired and KLayout computes each
distinct size once per layout and repeats it as an instance. Placing PCells
is therefore 17 to 25 times faster. On commit 73b7acb, before the packed
array, Harlin took 0.114 to 0.168 s and the PCells 0.003 to 0.006 s, so
the packing made the drawing about 1.5 times slower. A fifth of a second
for the block's largest group is no burden on the build.

10. NMOS group benches
----------------------

10.1 Cells
~~~~~~~~~~

bias_sinks, s1_copy and s2_copy hold the NMOS mirror groups of the block,
drawn as matched arrays from the block netlist (section 6). Every device is
four series units of 8/10 µm, except MC12, one unit of 10/4 µm. The ports
and devices of each cell are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Cell
     - Ports
     - Devices
   * - bias_sinks
     - VSS IBIAS S1 S2 VBPC
     - M17, the diode that takes I_B at IBIAS, and its copies M15 (S1),
       M16 (S2) and MB1 (VBPC)
   * - s1_copy
     - VSS D10 S1
     - M10, the diode at D10, and its copy M11 (S1)
   * - s2_copy
     - VSS OUT D13 S2 VBNC
     - M13, the diode at D13, and its copies M14 (S2) and M12, whose drain
       reaches OUT through the cascode MC12 with its gate on VBNC

10.2 Benches
~~~~~~~~~~~~

Each deck drives I_B of sizes.spice into the diode of its cell, which is
the current of that diode in the block at V = 0 (Ia = I_B). Every copy
that returns to a node of the block at the diode's voltage (S1, S2 and
VBPC) is held at the diode's voltage by a voltage-controlled source and
read through a 0 V source, as in the PMOS mirror bench, so that the
figure is the ratio error of the layout alone. The decks are
cells/primitives/benches/sinks.spice, s1.spice and s2.spice, and one post,
nmos_post.py, serves all three.

M12 cannot be held that way, because MC12 would leave saturation with OUT
at D13. In the run of section 10.4, VBNC is 1.89 V and D13 0.97 V at
tt 27 °C. OUT is held at the block's nominal 1.65 V instead. VBNC is made
as in the block, by MB6 on MB7 fed with I_B, sized from sizes.spice. In
the same run N12 sits 0.25 mV (ff 85 °C) to 1.18 mV (ss −40 °C) below
D13, which the deck prints as s2.n12_d13_mv, and the M12 error includes
that difference. On the schematic at tt 27 °C the M12 error is −1.76e-4%,
against about 1e-9% for the copies held at their diode's voltage
(tests/test_nmos_groups_hand.py, section 10.5). After
the operating point OUT is swept from 1.19 to 2.715 V, and the least
output resistance of the M12 leg over 1.2 to 2.7 V is taken from central
differences, as for M9.

The figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - sinks.m15_error_pct, m16_error_pct
     - M15 or M16 current over M17 current, less 1, in percent
   * - sinks.m16_m15_error_pct
     - M16 current over M15 current, less 1
   * - sinks.mb1_error_pct
     - MB1 current over M17 current, less 1, printed only
   * - s1.m11_error_pct
     - M11 current over M10 current, less 1
   * - s2.m14_error_pct, m12_error_pct
     - M14 or M12 current over M13 current, less 1
   * - s2.n12_d13_mv
     - N12 less D13 at the operating point, printed only
   * - s2.rout_mohm
     - least output resistance of the M12 leg, OUT 1.2 to 2.7 V

10.3 Rows and limits
~~~~~~~~~~~~~~~~~~~~

Every limit but that of M15 and M16 against M17 comes from the block's
offset or rout row, as for the PMOS mirror (section 7.3), and the comment
above the rows in signoff/primitives.toml carries the derivation. The rows are run at tt,
ss and ff, each at −40, 27 and 85 °C, and are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 38

   * - Row
     - Figure
     - Limit
     - Origin of the limit
   * - m11_error, m14_error, m12_error, m16_m15_error
     - the copy errors that enter the offset
     - −0.025% to 0.025%
     - systematic offset of the NMOS groups under 0.2 mV
   * - m15_error, m16_error
     - M15 and M16 against M17
     - −0.025% to 0.025%
     - the copy limit, see below
   * - m15_sigma, m16_sigma, m16_m15_sigma, m11_sigma, m14_sigma, m12_sigma
     - the same errors, sigma of 40 fixed-seed samples
     - at most 0.45%
     - offset sigma of the block within 2 mV
   * - m12_rout
     - s2.rout_mohm
     - at least 1000 MΩ
     - OUT keeps the 500 MΩ of the block's rout row

A copy at S1, S2 or OUT that is off by a fraction e moves the block's input
offset by Vx·e/4, as in section 7.3. M11 enters at S1, M14 at S2 and M12 at
OUT. M17 is common to both I_B sinks and cancels, so only the difference
of M16 and M15 enters. With the four terms at the limit and adding, the
shift is ``Vx·(|e11| + |e14| + |e12| + |e16 − e15|)/4 = Vx·e``. The NMOS
groups are given their own 0.2 mV beside the 0.2 mV of the PMOS mirror, so
e may reach 0.2 mV / 0.691 V = 0.029%, and the rows take 0.025%. A part
with both families at their limits is shifted by at most 0.4 mV, and at
the 2 mV sigma limit has an rms offset of at most 2.04 mV.

M15 or M16 against M17 alone sets the current of M3 or M4 and moves Gm by
a quarter of its error, so the offset row sets no limit on either. Both
rows take the copy limit of 0.025%, so that a sink that leaves I_B is seen
in this cell. Half the limit of the difference, 0.0125% for each, was the
first choice. M16 misses it at every condition, at −0.015% to −0.020% in
the run of section 10.4. In an edited copy of the extracted netlist at
ff −40 °C, shorting the resistors of the stage tracks moved M16 from
−0.0195% to −0.0079%, and shorting those of the VSS wiring to −0.0108%.
In the single row of bias_sinks the middle stage of M17 runs seven unit
pitches along its track, that of M15 five and that of M16 three, so the
stage order of the array sets these errors, and the packed array with its
weighted stage order will change them.

In the budget table of the sizing script at ss 85 °C, M10 to M16 give
57.7% of the block's offset variance (1.10 mV of 1.44 mV). The rest, 0.94
mV, leaves the NMOS groups √(2² − 0.94²) = 1.77 mV. M13 counts twice and
M10, M11, M12, M14, M15 and M16 once, so their part is Vx/4·√5 times the
sigma of one ratio. That sigma may therefore reach 4 × 1.77 mV / (691 mV ×
√5) = 0.457%, and the rows take 0.45%, 1.6 times the hand value of 0.284%
at that condition. Like the PMOS rows, this holds the rest of the block at
its hand value. With both families at their limits the offset sigma would
be 2.43 mV, so the two sigma rows are no joint guarantee of the offset row,
which the block's own Monte Carlo bench remains. The sigma of M15 or M16
against M17 equals that of their difference, and takes the same limit.

OUT sees the M12 leg in parallel with the M9 leg, and the block's rout row
asks at least 500 MΩ of the pair, so each leg must give at least 1000 MΩ.

10.4 Figures
~~~~~~~~~~~~

`signoff run signoff/primitives.toml`, run by `bash .ci/run` on a clean
clone of commit 559d5b6 with two cores, ended in SIGNOFF PASS with 29 of 29
rows met, and its spec check took 581 s. The errors and the resistance are
given in the first table below, in percent and MΩ.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Condition
     - m15 error
     - m16 error
     - m16_m15 error
     - m11 error
     - m14 error
     - m12 error
     - m12_rout
   * - tt −40 °C
     - −0.0104
     - −0.0191
     - −0.0087
     - −0.0070
     - −0.0059
     - −0.0104
     - 11,743
   * - tt 27 °C
     - −0.0093
     - −0.0171
     - −0.0078
     - −0.0062
     - −0.0053
     - −0.0092
     - 11,200
   * - tt 85 °C
     - −0.0083
     - −0.0153
     - −0.0070
     - −0.0056
     - −0.0048
     - −0.0083
     - 10,923
   * - ss −40 °C
     - −0.0102
     - −0.0187
     - −0.0085
     - −0.0068
     - −0.0058
     - −0.0102
     - 12,115
   * - ss 27 °C
     - −0.0091
     - −0.0167
     - −0.0076
     - −0.0061
     - −0.0052
     - −0.0091
     - 12,871
   * - ss 85 °C
     - −0.0082
     - −0.0150
     - −0.0069
     - −0.0055
     - −0.0047
     - −0.0082
     - 12,272
   * - ff −40 °C
     - −0.0106
     - −0.0195
     - −0.0089
     - −0.0071
     - −0.0061
     - −0.0105
     - 7,477
   * - ff 27 °C
     - −0.0095
     - −0.0174
     - −0.0079
     - −0.0064
     - −0.0054
     - −0.0093
     - 7,113
   * - ff 85 °C
     - −0.0085
     - −0.0157
     - −0.0071
     - −0.0057
     - −0.0049
     - −0.0084
     - 6,907

Every copy carries 0.005% to 0.020% less than its diode, under the 0.025%
limit everywhere. The block's offset sees Vx/4 of ``|e11| + |e14| + |e12| +
|e16 − e15|``, which is 56 µV at the largest errors (ff −40 °C) with the Vx of
ss 85 °C, against the 0.2 mV allowed. m15 and m16 against M17 are larger,
and m16 is closest to its limit, at −0.0195% (section 10.3). MB1, which
has no row, reads −0.021% to −0.027%. The least resistance of the M12 leg
is 6.9 to 12.9 GΩ.

The sigmas are given in the table below, in percent. They come from
`signoff run signoff/primitives.toml` in `bash .ci/run` on a clean clone
of commit f5c0e42 with two cores, which ended in SIGNOFF PASS with 29 of
29 rows met and gave every error and resistance of the table above to the
digits shown.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Condition
     - m15 sigma
     - m16 sigma
     - m16_m15 sigma
     - m11 sigma
     - m14 sigma
     - m12 sigma
   * - tt −40 °C
     - 0.304
     - 0.359
     - 0.341
     - 0.352
     - 0.305
     - 0.348
   * - tt 27 °C
     - 0.268
     - 0.320
     - 0.302
     - 0.312
     - 0.271
     - 0.308
   * - tt 85 °C
     - 0.237
     - 0.286
     - 0.269
     - 0.278
     - 0.243
     - 0.276
   * - ss −40 °C
     - 0.295
     - 0.350
     - 0.332
     - 0.342
     - 0.297
     - 0.339
   * - ss 27 °C
     - 0.260
     - 0.312
     - 0.294
     - 0.304
     - 0.264
     - 0.301
   * - ss 85 °C
     - 0.231
     - 0.279
     - 0.262
     - 0.271
     - 0.237
     - 0.269
   * - ff −40 °C
     - 0.312
     - 0.369
     - 0.351
     - 0.361
     - 0.313
     - 0.357
   * - ff 27 °C
     - 0.275
     - 0.328
     - 0.310
     - 0.320
     - 0.278
     - 0.317
   * - ff 85 °C
     - 0.244
     - 0.293
     - 0.276
     - 0.286
     - 0.249
     - 0.283

The largest sigma is 0.369% (M16 against M17 at ff −40 °C), under the
limit of 0.45%. A 40-sample sigma scatters by about 11%, so differences
between the ratios of one condition are sampling scatter, as for the PMOS
mirror (section 7.4).

10.5 Checks of the bench
~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_nmos_post.py feeds the post made-up runs. Ratios are taken just
inside and just outside both limits of each error row, each ratio is taken
with the leg and its reference in both orders, M16 against M15 and N12
against D13 in both orders, and a sweep just either side of 1000 MΩ with
two dips of unequal resistance in both orders. A missing folder or file,
other vector names, nan, a second row, a short row, no header, an empty
file, a current that is zero or negative, and a sweep that is short or runs
backward must all fail.

tests/test_nmos_groups_hand.py builds each cell from the block's schematic
and runs the deck and its post as sign-off does. The ports of each deck
are held to those of its group, and MB6 and MB7 of s2.spice to those of
the block. The sigma of 40 fixed-seed samples at tt 27 °C is held to the
Pelgrom value of the kit's mismatch parameters with the stage weights of
the hand analysis, within 25% pooled over the ratios of a cell and 40% for
each ratio. The table below gives the measured sigmas of that test.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Ratio
     - Sigma
     - Pelgrom value
     - Difference
   * - M15 against M17
     - 0.313%
     - 0.326%
     - −4.1%
   * - M16 against M17
     - 0.315%
     - 0.326%
     - −3.2%
   * - M16 against M15
     - 0.305%
     - 0.326%
     - −6.5%
   * - M11 against M10
     - 0.313%
     - 0.326%
     - −4.1%
   * - M14 against M13
     - 0.313%
     - 0.326%
     - −4.1%
   * - M12 against M13
     - 0.315%
     - 0.326%
     - −3.2%

The Pelgrom value is √2 times the error of one 4 × 8/10 µm device, from
σVT = 0.454 mV, σβ = 0.032% and gm/Id = 5.03 V⁻¹ at I_B. Note that the
ratios M15/M17, M11/M10 and M14/M13 gave the same 40 samples. Each
instance's mismatch is drawn in instance order from the seed, and these are
the first two devices of their cells, so the three cells' sigmas on the
schematic are not independent evidence of the model.

A second deck of the same test holds each leg with plain sources at the
voltages the bench found and works out the error in ngspice. At equal
drains both decks give about 1e-9% for the copies held at their diode's
voltage and −1.761e-4% for M12. With the drains moved (S1 and VBPC by −0.5
V and S2 by −0.25 V in the sinks deck, S2 and OUT by +0.5 V in the s2
deck) the errors grow to between 1.6e-4% and 0.25%, and the two decks
agree to 1e-3 of the error, so a factor of 2 or a ratio taken the wrong way
round fails.

Each row catches a fault of the cell, planted at tt 27 °C on an edited copy
of the cell's netlist, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Fault
     - Figure
     - Row that fails
   * - one series unit of M11 shorted
     - m11_error_pct +32.9%
     - m11_error
   * - one series unit of M16 shorted
     - m16_error_pct and m16_m15_error_pct +32.9%
     - m16_error, m16_m15_error
   * - MC12 bypassed
     - rout_mohm 119 MΩ, m12_error_pct +0.162%
     - m12_rout, m12_error
   * - every unit of s1_copy drawn 4/5 µm instead of 8/10 µm
     - sigma 0.622% (Pelgrom 0.652%)
     - m11_sigma

11. Made-up array bench
-----------------------

nmos_array and pmos_array cover shapes that the block does not use
(section 6), and the members bench holds each of their members to the same
member of the cell's own schematic. make primitives writes that schematic
a second time, as the subcircuit CELL_reference in
build/primitives/CELL_reference.cir, because sign-off replaces a deck's
own copy of a cell that it extracts. The deck places the extracted cell and
its copy side by side. Every NMOS member of the copy and MA of the PMOS
copy is a diode at I_B, MB of the PMOS copy shares that gate and sits at
its drain, and each drawn member is held at the gate and drain voltages of
its copy. The figure is the drawn member's current over the copy's, less 1.

LVS passes sizes within 1%, so each member is held within 1% of its copy
at tt, ss and ff, each at −40, 27 and 85 °C (rows nmos_array_ma,
nmos_array_mb, pmos_array_ma and pmos_array_mb). A first version of the
deck held every member diode-connected at the gate voltages of the units
bench, 1.2 V and 1.3 V. In a `signoff sim` run of that deck the NMOS
members drew about 0.2 mA each, the VSS wiring of nmos_array rose 2.1 mV,
and its members read 1.4% to 2.2% low. At I_B the wiring matters far
less, as the table below shows.

The figures of the clean-clone run of commit f5c0e42 (section 10.4) are
given in the table below, in percent.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Condition
     - nmos_array_ma
     - nmos_array_mb
     - pmos_array_ma
     - pmos_array_mb
   * - tt −40 °C
     - −0.1106
     - −0.1040
     - −0.0302
     - −0.0304
   * - tt 27 °C
     - −0.0900
     - −0.0850
     - −0.0262
     - −0.0264
   * - tt 85 °C
     - −0.0777
     - −0.0736
     - −0.0234
     - −0.0236
   * - ss −40 °C
     - −0.1089
     - −0.1023
     - −0.0298
     - −0.0300
   * - ss 27 °C
     - −0.0888
     - −0.0837
     - −0.0259
     - −0.0260
   * - ss 85 °C
     - −0.0767
     - −0.0725
     - −0.0232
     - −0.0233
   * - ff −40 °C
     - −0.1123
     - −0.1059
     - −0.0306
     - −0.0308
   * - ff 27 °C
     - −0.0912
     - −0.0863
     - −0.0265
     - −0.0267
   * - ff 85 °C
     - −0.0786
     - −0.0746
     - −0.0237
     - −0.0238

tests/test_members_bench.py feeds the post made-up runs just either side of
each limit, with the drawn and copied currents in both orders, and missing
or garbled files that must fail. It also runs the deck with each cell's
schematic netlist in place of the extracted cell, which gives no error, and
with one device left out of a member, which gives −12.2% for MB of
nmos_array and −11.1% for MA of pmos_array and fails their rows.

12. Gradient study
------------------

12.1 Method
~~~~~~~~~~~

A linear process gradient adds a systematic offset that no Monte Carlo
sample contains. `make gradient` measures it for every matched group, from
the built GDS and the netlist of the cell. cells/transconductor/gradient.py
names the block, the four group cells and their devices, and the work is
done in harlin/gradient.py.

The GDS is flattened and extracted with klayout.db. A gate region is
GatPoly over Activ, pSD over it makes it PMOS, and every gate must lie
under ThickGateOx, so that a thin-oxide transistor is refused as an unknown
device. Nets are joined through Cont and Metal1 to Metal4 and named by the
labels of the ports. The extracted transistors are then paired with the
units of the netlist by klayout.db's netlist comparer, with device sizes
ignored, so each gate region is named by the nets it joins and never by
the place the generator planned for it. A transistor whose drain, gate and
source share one net is a dummy and is left out. Every other gate region
must belong to exactly one unit, and every unit must have one. The stage of
a unit follows from its source net (M5_1 is the source of stage 2 of M5).

Each unit's sensitivity S is the offset per volt of its own gate shift, as
the sensitivity run of `make offset` gives it on the schematic netlist
(cells/transconductor/offset_check.py, with --corner and --temp). At
1 mV/mm the figure of a group is Σ S_i·(x_i − X) and Σ S_i·(y_i − Y) in
µV, with (x_i, y_i) the gate centroid of unit i in µm and (X, Y) the
group's gate-area centroid. The report also gives the group's net
sensitivity Σ S_i, and, for information only, the largest distance between
the centroids of one stage of two devices with equal stage counts. For the
whole block the NMOS and PMOS sums are taken about the centre of the
layout, each in its worst direction (the length of its x, y vector),
because the two thresholds drift independently, and the offset is the sum
of both lengths. A threshold rise of an NMOS unit is a gate shift down, so
NMOS figures carry the opposite sign of a threshold gradient. The block
figure, which takes magnitudes, does not depend on that. The study covers
a threshold gradient only. A gradient of the current factor is not
measured.

12.2 Figures
~~~~~~~~~~~~

The figures below are those of `make gradient` on commit 98ad585, whose
layouts are those of the last sign-off. The first block layout's groups are
given in the first table below, in µV at 1 mV/mm, with Σ S at tt 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10

   * - Group
     - tt 27 °C x
     - tt 27 °C y
     - ss −40 °C x
     - ss −40 °C y
     - ff 85 °C x
     - ff 85 °C y
     - Σ S
   * - input_quad
     - 13.03
     - 16.06
     - 12.63
     - 16.11
     - 13.24
     - 16.04
     - −0.0000
   * - pmos_mirror
     - 70.88
     - 15.16
     - 73.34
     - 15.66
     - 69.37
     - 14.85
     - 0.0007
   * - bias_sinks
     - −39.26
     - 15.10
     - −39.19
     - 15.07
     - −39.02
     - 15.00
     - −0.0000
   * - s1_copy
     - −39.25
     - 0.00
     - −39.16
     - 0.00
     - −39.02
     - 0.00
     - −0.0025
   * - s2_copy
     - −78.40
     - 9.45
     - −78.22
     - 9.43
     - −77.92
     - 9.40
     - 0.0048
   * - cascode_bias
     - 0.00
     - 0.03
     - 0.00
     - 0.03
     - 0.00
     - 0.03
     - −0.0008

The block totals of the same run are given in the table below, in µV at
1 mV/mm.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Condition
     - NMOS x
     - NMOS y
     - PMOS x
     - PMOS y
     - NMOS + PMOS worst
     - Vos
   * - tt 27 °C
     - −143.92
     - 40.50
     - 70.87
     - 15.20
     - 149.51 + 72.48
     - 221.99
   * - ss −40 °C
     - −143.97
     - 40.49
     - 73.34
     - 15.71
     - 149.55 + 75.00
     - 224.55
   * - ff 85 °C
     - −142.74
     - 40.34
     - 69.37
     - 14.89
     - 148.33 + 70.95
     - 219.28

The first layout groups the units by gate net in order of device name and
abuts them in rows, so no reference is interleaved with its copies. It
leaves 222 µV at 1 mV/mm, about a tenth of the 2 mV sigma of the offset
row. The NMOS copies give most of it, and s2_copy alone 78 µV.

The four group cells hold each mirror in one ring, every leg interleaved
with its reference. Their figures are given in the table below, from the
same run, in µV at 1 mV/mm.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10

   * - Cell
     - tt 27 °C x
     - tt 27 °C y
     - ss −40 °C x
     - ss −40 °C y
     - ff 85 °C x
     - ff 85 °C y
     - Σ S
   * - pmos_mirror
     - 10.84
     - −0.01
     - 11.22
     - −0.01
     - 10.60
     - −0.01
     - 0.0007
   * - bias_sinks
     - −2.69
     - 0.00
     - −2.57
     - 0.00
     - −2.74
     - 0.00
     - −0.0000
   * - s1_copy
     - 2.65
     - 0.00
     - 2.52
     - 0.00
     - 2.71
     - 0.00
     - −0.0025
   * - s2_copy
     - −8.12
     - −0.00
     - −7.72
     - −0.00
     - −8.30
     - −0.00
     - 0.0048

Every cell cancels in y and leaves 2.5 to 11 µV in x. In the three NMOS
cells all devices of a group share one centroid, but the stages of each
device run from source to drain along the row, and the drain-side stage
carries about 40% of a device's sensitivity, so the weighted sums do not
cancel. In pmos_mirror the member centroids themselves lie apart along x,
from 88.08 µm for M5 to 103.12 µm for M9 (unweighted means of the drawn
gates), because the odd share of each member sits in one middle run in the
same letter order in every row. The figures move by at most 5% from tt
27 °C to the extreme corners. The largest stage distance of each cell is 11
to 33 µm, and s1_copy, at one column pitch (10.98 µm), is the closest of the
four yet leaves 2.65 µV. None of the cells meets the 1 µV that the packed
array must reach.

12.3 Second simulation
~~~~~~~~~~~~~~~~~~~~~~

test_linear_sum_matches_a_dc_sweep takes the units of one device of a group
cell at their drawn place, gives each its own 0 V gate source on a copy of
the block's schematic netlist, and sets it to 1 µV per µm from the device's
own centroid. The offset is found where the output current of a DC sweep of
INP, ±250 µV in 0.5 µV steps about the common mode, crosses zero, once with
every source at 0 V and once shifted. The sweep runs with reltol 1e-6 and
abstol 1e-15, because 0.5 µV is only 5 pA of output current. One device is
taken, because the packed cells cancel their whole group to a few tens of
nV, far below the resolution of the sweep. At tt 27 °C (pytest -s on the
working tree of commit 384560b, whose unit places are those of d69cade)
the results are given in the table below, in µV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Device and direction
     - Linear sum
     - DC sweep
     - Difference
   * - M13 of s2_copy, along x
     - 6.403
     - 6.432
     - 0.45%
   * - M5 of pmos_mirror, along y
     - 12.266
     - 12.320
     - 0.44%

The test allows 3% or 0.2 µV, whichever is larger. By hand, M13 has its
stages 1, 4, 2 and 3 at −38.6, −27.6, 27.6 and 38.6 µm from its centroid,
with sensitivities of −0.235, −0.653, −0.274 and −0.344, which gives 6.24 µV.
Stage 1 of M5 lies about 15 µm above the device's centroid and stage 2 as
far below, six units each at −0.158 and −0.297, which gives 12.5 µV. On the
first cells (commit 98ad585) the whole groups were compared: s2_copy gave
−8.115 µV linear and −8.257 µV swept, pmos_mirror 10.837 and 10.853 µV.

12.4 Checks of the study
~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_gradient.py draws made-up layouts (tests/madeup_layout.py), in
which each transistor has a 1 × 1 µm gate centred on a given point and is
wired to its nets on Metal1 to Metal3, so every figure has a hand value.

- A 2 × 2 common centroid of two devices and two series devices with one
  unit per stage placed so that 0.1·(−15 − 15) + 0.3·(5 + 5) = 0 both give
  0 in x and y. The second pair's stages lie 30 µm apart, and the test
  requires that distance printed with a zero sum (finding P3).
- One unit moved by 3 µm in x and 2 µm in y gives 0.75 and 0.50 µV, its
  sensitivity of 0.25 times the move. A net sensitivity of 0.1 with the
  centroid moved gives −0.9 µV in y by hand. Two units of different devices
  exchanged give −6.0 µV by hand. The same layout drawn in reverse order
  gives the same figure.
- Two groups of 0.75 and 0.3 µV, in both orders, report the larger as the
  worst group, and a group whose y figure is the larger is taken by y. The
  stage distance takes the larger stage in either place.
- NMOS −5 µV and PMOS +5 µV give a block offset of 10 µV, and one unit 3 µm
  right and 4 µm up of its partner at 0.5 gives 2.5 µV in its worst
  direction.
- A missing GDS, a gate region of a transistor that is not in the netlist,
  an Activ island under poly (a gate region of no transistor), a unit with
  no gate region, a drain or a source wired to another net than the
  netlist's, a thin-oxide gate, an unknown device in a group or in the
  netlist, an empty group, a unit without sensitivity and eight garbled or
  missing sensitivity files each fail with a message that names the fault.
  So do a DC sweep with no crossing or two, and garbled or missing sweep
  data.
- On the group cells and the first block layout, built in a temporary
  folder, the script prints every group of the block and of the four cells,
  and test_group_cells_cancel_a_gradient holds every cell to 1 µV at
  1 mV/mm along x and y at tt 27 °C.

Parallel units of one stage share every net, so when a layout holds one
unit too many on those nets, the message names one of their gate regions,
not necessarily the one that was added.

13. Packed group cells
----------------------

13.1 Area
~~~~~~~~~

The four group cells were first drawn with 0.62 µm tracks at a pitch of
0.9 µm, jumpers in a strip at the right end, the cascodes in a row of their
own and every end dummy on a bulk track. The packed array of section 5
draws them again. The areas that sign-off reports for both are given in the
table below, in µm², against the parts of the matched block's budget. The
first come from `signoff run signoff/primitives.toml` on commit 5f4625f, the
packed ones from the same command on commit d69cade, which ended in SIGNOFF
PASS with 29 of 29 rows met.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Cell
     - First
     - Packed
     - Packed over first
     - Part of the budget
   * - pmos_mirror
     - 18,736
     - 13,113
     - 0.70
     - 14,000
   * - bias_sinks
     - 5,560
     - 3,179
     - 0.57
     - 
   * - s1_copy
     - 2,312
     - 1,552
     - 0.67
     - 
   * - s2_copy
     - 6,384
     - 3,192
     - 0.50
     - 
   * - NMOS groups together
     - 14,255
     - 7,924
     - 0.56
     - 8,500

Most of the gain is in the bands. A track now takes 0.41 µm of height in
place of 0.9 µm, the stage nets of single units share lanes, and no band
carries the bulk net for dummies alone. The cascodes beside the lowest row
save the cascode row and its bands. The packed run gives the PMOS mirror
2,722 fF of wiring capacitance.
test_group_cells_keep_their_part_of_the_area_budget holds each part.

13.2 Gradient
~~~~~~~~~~~~~

The figures of the group cells in `make gradient` are given in the table
below, in µV at 1 mV/mm along x, first on commit 98ad585 and packed on
commit d69cade. Along y every cell gives at most 0.01 µV in both.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cell
     - First tt 27 °C
     - Packed tt 27 °C
     - First ss −40 °C
     - Packed ss −40 °C
     - First ff 85 °C
     - Packed ff 85 °C
   * - pmos_mirror
     - 10.84
     - 0.001
     - 11.22
     - 0.001
     - 10.60
     - 0.002
   * - bias_sinks
     - −2.69
     - −0.037
     - −2.57
     - −0.049
     - −2.74
     - −0.029
   * - s1_copy
     - 2.65
     - −0.203
     - 2.52
     - −0.552
     - 2.71
     - 0.005
   * - s2_copy
     - −8.12
     - 0.047
     - −7.72
     - 0.041
     - −8.30
     - 0.051

The PMOS mirror cancels by its reversed row pairs, which give every member
the same centroid stage by stage, so it stays near zero at every corner.
The NMOS cells cancel by the weights of their stages, which shift with the
corner, and s1_copy, with eight units, has the least room: 0.20 µV at tt
27 °C and 0.55 µV at ss −40 °C.

13.3 Ratios
~~~~~~~~~~~

The ratio rows after packing are given in the table below, as the range
over the nine conditions of the same two sign-off runs as in section 13.1
for the PMOS mirror, and of the run of section 10.4 (commit f5c0e42) and
the packed run for the NMOS groups. Errors and sigmas are in percent.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - First
     - Packed
     - Limit
   * - m7_error
     - −0.0035 to −0.0027
     - 0.0051 to 0.0068
     - ±0.025
   * - m9_error
     - −0.0043 to −0.0032
     - 0.0051 to 0.0069
     - ±0.025
   * - m8_error
     - −0.0025 to −0.0018
     - 0.0025 to 0.0034
     - ±0.025
   * - m7, m9, m8 sigma
     - 0.174, 0.196, 0.253 at most
     - 0.222, 0.163, 0.214 at most
     - 0.34
   * - m9_rout (MΩ)
     - 31,494 to 86,442
     - 30,329 to 86,471
     - at least 1,000
   * - m15_error, m16_error
     - −0.0106 and −0.0195 at most
     - 0.0103 and 0.0107 at most
     - ±0.025
   * - m16_m15_error
     - −0.0089 at most
     - 0.0005 at most
     - ±0.025
   * - m11, m14, m12 error
     - −0.0071, −0.0061, −0.0105 at most
     - 0.0019, 0.0057, −0.0063 at most
     - ±0.025
   * - m15, m16, m16_m15 sigma
     - 0.312, 0.369, 0.351 at most
     - 0.274, 0.280, 0.334 at most
     - 0.45
   * - m11, m14, m12 sigma
     - 0.361, 0.313, 0.357 at most
     - 0.438, 0.380, 0.357 at most
     - 0.45
   * - m12_rout (MΩ)
     - 6,907 to 12,871
     - 6,912 to 12,842
     - at least 1,000

Every leg of the PMOS mirror now carries 0.003% to 0.007% more than its
reference, against 0.002% to 0.004% less before. The shift of the offset
that the mirror rows allow is ``Vx·(|e7| + |e9| + 2·|e8|)/4``, which is 35 µV
with the Vx of ss 85 °C at the largest errors, against 22 µV before and
0.2 mV allowed. The NMOS groups give 25 µV by the formula of section 10.3,
against 56 µV before, and m16, which stood at −0.0195% next to its limit,
is now at 0.0107%. Two changes brought the NMOS errors there: stage orders
with stage nets of equal length (finding R1 of the design review) and a
bulk bar at each end of the rails (finding R2). Before the second, in a
sign-off run of commit 384560b, M16 stood at 0.040% at ff −40 °C, past its
row.

The sigmas move because the extracted netlist lists its devices in a new
order, so each fixed seed draws for other devices. m11_sigma, at 0.438% at
ff −40 °C, is 3% under its 0.45% limit. `signoff sim
signoff/primitives.toml s1 --corner ff --at temp=-40 --samples 200` gave
0.388% on the packed cell (commit d69cade) and 0.359% on the first one
(commit d8fd4b3). A 200-sample sigma scatters by about 5%, so the two cells
agree within the scatter, and the mismatch models depend on W and L alone,
which packing did not change.

13.4 Checks
~~~~~~~~~~~

tests/test_matched_array.py checks the packed array on cells of its own
and on the four group cells. The cases are listed below.

- Shares of three in four rows give member centroids within 2 nm of each
  other for each stage, and the same rows unreversed are refused. An odd
  share in one row, in three rows, or in a pair of rows that is not
  reversed fails with a message that names the member and the row. A
  member of one unit may stand alone.
- Stage nets of single units are segments shorter than the row, at least
  two share a lane, and the metal of every net stays apart from every
  other. Stage nets of parallel units keep whole tracks.
- Every dummy reaches the bulk rail on metal, in the made-up cells and in
  the four group cells, and a dummy whose column metal is cut away is seen.
- Cascodes drawn beside the lowest row stand in the zone of their legs,
  the cell is more than 10 µm lower than with a cascode row, and its nets
  stay apart.
- Every via has two cuts, stacked on a rail or side by side on a track or
  a shared pad.
- pmos_mirror stays within 14,000 µm² and the three NMOS cells together
  within 8,500 µm².

tests/test_gradient.py holds every group cell to 1 µV at 1 mV/mm in x and
y at tt 27 °C. The M3 fault patch leaves the group cells untouched, because
no device is drawn as chains. A fresh clone of commit 384560b with
tests/faults/m3_width.patch applied, built with `make -B views`, passed
drc and lvs of `signoff run signoff/transconductor.toml --only drc,lvs`
with M3 drawn at 8/10 µm. That run was made once and is not part of CI.
