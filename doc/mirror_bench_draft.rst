..  ---------------------------------------------------------------------------
..  mirror_bench_draft.rst    cascode mirror bench, section for primitives.rst
..  ---------------------------------------------------------------------------

5. Cascode mirror bench
-----------------------

5.1 Cell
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

Until cells/primitives/layouts.py draws the cell, its netlist is made by
grouping the block's instances with harlin.netlist, and the bench runs on
the schematic alone.

5.2 Bench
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

5.3 Rows and limits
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
the largest gm/Id of the mirror by hand (10.9 V⁻¹ at ff −40 °C) that is a
difference of 23 µV between the source-gate voltages of two legs, which
the differences along the layout's source wiring must stay below.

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
The tests of section 5.5 plant all three at tt 27 °C. The first two were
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

5.4 Figures
~~~~~~~~~~~

``signoff sim signoff/primitives.toml mirror --schematic --corner C``, run
for tt, ss and ff on commit c23949b, gave the figures of the table below on
the schematic netlist. The RC-extracted figures wait for the layout.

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

On the schematic every leg copies its reference to within 2.1e-8%. Each
leg is drawn and held exactly as its reference, so that is numerical
residue, and the error rows will judge the layout's wiring once the cell is
drawn. The least
output resistance lies at the top of the range, 2.7 V, at every condition,
31 to 87 GΩ. The resistance at 1.65 V comes from the same deck run
directly with ngspice at each condition on the same commit. The 40 samples
gave the same sigmas, to every printed digit, as seeds 1 to 40 in the
tests. This draw gives M9 a sigma about 30% above M7's and M8 one about 22%
below at every condition. Pooled over the three legs the sigma at
tt 27 °C is 0.181%, against the hand value of 0.182%.

5.5 Checks of the bench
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
wrong way round fails. The three faults of section 5.3 are planted at tt
27 °C, and each must fail its rows. The two test files ran in 16 to 20 s on
three cores.
