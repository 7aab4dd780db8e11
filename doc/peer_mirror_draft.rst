..  ---------------------------------------------------------------------------
..  peer_mirror_draft.rst    cascode mirror against its PCell peer (draft)
..  ---------------------------------------------------------------------------

Cascode mirror peer test
========================

1. Comparison
-------------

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

2. Dummy units
--------------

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

3. Cases that must fail
-----------------------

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
in one column of the two rows reach it through risers that meet. A drain
moved in one row alone therefore joins the two drain nets, as the second
case shows. The third case moves both units of the column, so that no nets
are joined and the legs are exchanged cleanly. Exchanging two equal units
together with all their wiring gives the same circuit, which no extraction
can see, so the exchange is planted as a generator fault in a copy.

4. Run times
------------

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
