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
units than its partner (the M3 fault doubles the parallel units of M3).

Every stage of a member is one named net (M5_1 between the first and second
stage of M5), and every parallel unit of that stage joins it, as in the
schematic. By default the first units of a member in reading order form
stage 1, the next stage 2, and a member can give its own order of stages.
The table below gives how a row is drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Drawing
   * - unit
     - its own Activ, 0.34 µm of source and drain beyond the gate as in the
       kit's PCell, with a gate head of two contact rows on one side
   * - tracks
     - one horizontal Metal2 track of 0.62 µm for each net in a band, at a
       pitch of 0.9 µm, all of one length across the array
   * - bands
     - source and drain tracks on one side of a row, gate tracks on the
       other; neighbouring rows face each other, so they share a band
   * - risers
     - vertical Metal1 of 0.21 µm from each contact column or gate head to
       its track, with two stacked Via1 cuts on the track
   * - gate strap
     - the gate track of a row joins the gates of every member on that net
   * - dummies
     - gate, source and drain on the bulk net
   * - tie columns
     - a contacted tap column across the array wherever a unit would lie
       more than 19 µm from the ring (LU.a and LU.b), placed symmetrically
   * - bulk bar
     - a Metal1 column at the left end joins every bulk track to the ring
   * - jumpers
     - a net with tracks in several bands is joined by a Metal3 column at
       the right end, with two stacked Via2 cuts on each track

Tracks in a band follow the order of the members and, within a member, the
order source, stages, drain, so the tracks of matched members stand in the
same order. A bad description raises an error that names its cause: an
unknown letter, a unit count that differs from the pattern, rows of unequal
width, a row without end dummies, a letter or name given twice, a W or L
outside the kit's range, a stage net that is also a terminal net, and two
members on one drain net where the schematic shares no drain.
tests/test_matched_array.py covers each of them.

6. Cascode mirror and the block's groups
----------------------------------------

cascode_mirror() stacks the mirror members in one array and the cascodes of
the legs in a second array below it, in one well and one guard ring. Every
cascode's source must be the drain of a mirror member, and the cascodes
must stand in the order in which their legs first appear in the mirror's
first row. cells/primitives/layouts.py reads the block's netlist, forms the
stacks of series and parallel units of each device (harlin/netlist.py), and
draws every mirror group of the block as a test cell of
signoff/primitives.toml. The groups are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 22 14 14

   * - Cell
     - Devices
     - Rows
     - Size (µm)
     - Area (µm²)
   * - pmos_mirror
     - M5 to M9, cascodes MC5 to MC9
     - 4 of 17 units, 1 of 7
     - 199.9 × 93.7
     - 18,736
   * - bias_sinks
     - M17, M15, M16 and MB1
     - 1 of 18 units
     - 200.3 × 27.8
     - 5,560
   * - s1_copy
     - M10 and M11
     - 1 of 10 units
     - 112.4 × 20.6
     - 2,312
   * - s2_copy
     - M13, M14 and M12, cascode MC12
     - 1 of 14 units, 1 of 3
     - 159.4 × 40.1
     - 6,384

The PMOS mirror has 60 units of 10/10 µm, and a single row would be 680 µm
long, so it is drawn in four rows. Stage 1 of every member fills the upper
two rows and stage 2 the lower two, and each row is symmetric about its
centre, so every leg shares the centroid of its reference stage by stage.
Its middle rows lie more than 19 µm from the ring, so six tie columns are
placed across it, and s2_copy has four. The four cells add 33,000 µm² of ring-enclosed area,
against the 30,725 µm² of the whole first block layout. Most of it is track
bands and the empty part of each cascode row, which the block layout will
have to share with other devices.

Each cell passed drc, lvs and pex in `signoff run
signoff/primitives.toml`. LVS compares the layout with the group's
instances copied from the block netlist, so pmos_mirror, with two stages
of six parallel units per device, is the test layout with series and
parallel both above one.
