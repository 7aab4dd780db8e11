# ----------------------------------------------------------------------------
# test_matched_array.py    matched array, cascode mirror and block groups
# ----------------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from harlin import netlist
from harlin.matched_array import (CUTS, PAD, VIA, Array, ArrayError, Member, Unit, cascode_mirror,
                                  interleave, matched_array)
from harlin.tech import layer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "primitives"))

import layouts  # noqa: E402

PMOS = Unit("sg13_hv_pmos", 10.0)
NMOS = Unit("sg13_hv_nmos", 10.0)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def pair(series=2, parallel=3, drains=("PA", "PB")):
    members = (Member("MA", "A", 10.0, series, parallel, drains[0], "G", "VDD"),
               Member("MB", "B", 10.0, series, parallel, drains[1], "G", "VDD"))
    units = series * parallel
    return Array(PMOS, members, interleave([("A", units), ("B", units)]))


def boxes(layout, cell, name):
    region = kdb.Region(cell.begin_shapes_rec(layer(layout, name)))
    return [polygon.bbox() for polygon in region.each()]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_unknown_letter_is_named():
    array = pair()
    bad = Array(PMOS, array.members, ("dABXABd",))
    with pytest.raises(ArrayError, match="unknown letter X"):
        matched_array(new_layout(), bad, "VDD")


def test_count_that_does_not_match_the_pattern():
    array = pair(series=1, parallel=2)
    bad = Array(PMOS, array.members, ("dAABBAd",))
    with pytest.raises(ArrayError, match=r"MA \(A\) has 3 units in the pattern, expected 1 x 2 = 2"):
        matched_array(new_layout(), bad, "VDD")


def test_rows_of_unequal_width():
    array = pair(series=1, parallel=2)
    bad = Array(PMOS, array.members, ("dABd", "dABd", "dABABd")[:2] + ("dd",))
    with pytest.raises(ArrayError, match="too short"):
        matched_array(new_layout(), bad, "VDD")
    bad = Array(PMOS, array.members, ("dABd", "dBAdd"))
    with pytest.raises(ArrayError, match="rows of unequal width: 4, 5"):
        matched_array(new_layout(), bad, "VDD")


def test_drain_shared_without_the_schematic_is_refused():
    array = pair(drains=("OUT", "OUT"))
    with pytest.raises(ArrayError, match="MA and MB share the drain net OUT"):
        matched_array(new_layout(), array, "VDD")
    drawn = matched_array(new_layout(), array, "VDD", shared_drains=("OUT",))
    assert "OUT" in drawn.tracks


def test_row_without_end_dummies():
    array = pair(series=1, parallel=2)
    bad = Array(PMOS, array.members, ("ABBA",))
    with pytest.raises(ArrayError, match="needs a dummy unit d at both ends"):
        matched_array(new_layout(), bad, "VDD")


@pytest.mark.parametrize("change, message", [
    (dict(letter="A"), "letter A is given to both MA and MB"),
    (dict(letter="d"), "one capital letter"),
    (dict(name="MA"), "given twice"),
    (dict(w=12.0), "outside"),
    (dict(drain="MB_1"), "stage net MB_1 of MB is also a terminal net"),
    (dict(stages="111222"), None),
    (dict(stages="11122"), "must be 6 digits"),
    (dict(stages="111122"), "stage 1 has 4 units"),
])
def test_bad_member(change, message):
    first = Member("MA", "A", 10.0, 2, 3, "PA", "G", "VDD")
    second = Member(**{**vars(Member("MB", "B", 10.0, 2, 3, "PB", "G", "VDD")), **change})
    patterns = interleave([("A", 6), (second.letter if second.letter != "d" else "B", 6)]) \
        if second.letter not in ("A",) else ("dd",)
    array = Array(PMOS, (first, second), patterns)
    if message is None:
        matched_array(new_layout(), array, "VDD")
        return
    with pytest.raises(ArrayError, match=message):
        matched_array(new_layout(), array, "VDD")


def test_mixed_device_types_in_one_well():
    nmos = Array(NMOS, (Member("MN", "C", 8.0, 1, 2, "D", "G", "PA"),), ("dCCd",))
    with pytest.raises(ArrayError, match="one device type"):
        cascode_mirror(new_layout(), pair(), nmos, "VDD")


def test_cascode_out_of_leg_order():
    mirror = pair()
    cascodes = (Member("MCA", "C", 10.0, 1, 1, "OA", "VB", "PA"),
                Member("MCB", "E", 10.0, 1, 1, "OB", "VB", "PB"))
    good = Array(Unit("sg13_hv_pmos", 1.0), cascodes, ("dCEd",))
    cascode_mirror(new_layout(), mirror, good, "VDD")
    bad = Array(Unit("sg13_hv_pmos", 1.0), cascodes, ("dECd",))
    with pytest.raises(ArrayError, match="cascodes stand as MCB, MCA, expected the order of their legs MCA, MCB"):
        cascode_mirror(new_layout(), mirror, bad, "VDD")


def test_cascode_on_no_leg():
    cascodes = (Member("MCA", "C", 10.0, 1, 1, "OA", "VB", "PX"),)
    bad = Array(Unit("sg13_hv_pmos", 1.0), cascodes, ("dCd",))
    with pytest.raises(ArrayError, match="MCA has its source on PX, which is no drain"):
        cascode_mirror(new_layout(), pair(), bad, "VDD")


# ----------------------------------------------------------------------------
# Patterns from unit counts
# ----------------------------------------------------------------------------

def test_interleave_is_symmetric_and_counts_units():
    rows = interleave([("A", 12), ("B", 12), ("C", 12)], rows=2)
    assert len(rows) == 2
    for row in rows:
        assert row[0] == row[-1] == "d"
        assert row == row[::-1]
        assert Counter(row[1:-1]) == {"A": 6, "B": 6, "C": 6}


def test_interleave_gives_a_partner_more_units():
    # finding M1: a member may have more units than its partner
    row, = interleave([("A", 4), ("B", 8)])
    assert Counter(row) == {"A": 4, "B": 8, "d": 2}
    members = (Member("M1", "A", 4.0, 4, 1, "D1", "INP", "S1"),
               Member("M3", "B", 4.0, 4, 2, "VDD", "INN", "S1"))
    drawn = matched_array(new_layout(), Array(Unit("sg13_hv_nmos", 10.0), members, (row,)), "VSS")
    assert Counter(unit.member for unit in drawn.units) == {"M1": 4, "M3": 8, None: 2}


def test_interleave_reverses_every_second_row_of_odd_shares():
    rows = interleave([("A", 12), ("B", 12), ("C", 12)], rows=4)
    assert rows[0] == "dABCABCCBAd"
    assert rows[1] == rows[0][::-1] and rows[2] == rows[0] and rows[3] == rows[1]
    assert rows[0] != rows[1]


@pytest.mark.parametrize("counts, rows, message", [
    ([("A", 3)], 2, "do not split into 2 rows"),
    ([("A", 2), ("A", 2)], 1, "distinct"),
    ([], 1, "at least one"),
    ([("A", 0)], 1, "outside"),
    ([("A", 3), ("B", 3)], 1, "odd share of each of 1 rows"),
    ([("A", 9), ("B", 9)], 3, "odd share of each of 3 rows"),
    ([("A", 5), ("B", 10)], 1, "A would have an odd share"),
])
def test_interleave_refuses(counts, rows, message):
    with pytest.raises(ArrayError, match=message):
        interleave(counts, rows)


@pytest.mark.parametrize("patterns, units, message", [
    (("dABd", "dABd"), 2, "odd share of row 1 without its reversed partner"),
    (("dABBBAAd",), 3, "odd share of row 1 without its reversed partner"),
    (("dABd", "dBAd", "dABd"), 3, "odd share of row 3 without its reversed partner"),
])
def test_odd_shares_without_a_reversed_partner_are_refused(patterns, units, message):
    members = (Member("MA", "A", 1.0, 1, units, "DA", "G", "VDD"),
               Member("MB", "B", 1.0, 1, units, "DB", "G", "VDD"))
    with pytest.raises(ArrayError, match=message):
        matched_array(new_layout(), Array(Unit("sg13_hv_pmos", 1.0), members, patterns), "VDD")


def centroids(primitive):
    """Gate-area centroid of every stage of every member, in um."""
    sums = {}
    for unit in primitive.units:
        if unit.member is None:
            continue
        for box in unit.gates:
            entry = sums.setdefault((unit.member, unit.stage), [0.0, 0.0, 0.0])
            entry[0] += box.area()
            entry[1] += box.area() * box.center().x
            entry[2] += box.area() * box.center().y
    return {key: (x / area, y / area) for key, (area, x, y) in sums.items()}


def test_shares_of_three_give_coinciding_centroids_per_stage():
    members = tuple(Member(f"M{letter}", letter, 1.0, 2, 6, f"D{letter}", "G", "VDD") for letter in "ABC")
    patterns = interleave([(letter, 12) for letter in "ABC"], rows=4)
    assert all(row.count("A") == 3 for row in patterns)
    found = centroids(matched_array(new_layout(), Array(Unit("sg13_hv_pmos", 1.0), members, patterns), "VDD"))
    for stage in (1, 2):
        places = {found[f"M{letter}", stage] for letter in "ABC"}
        xs = [x for x, y in places]
        ys = [y for x, y in places]
        assert max(xs) - min(xs) < 0.002 and max(ys) - min(ys) < 0.002, places
    # the same rows unreversed leave the middle run's offset
    plain = tuple(patterns[0] for _ in patterns)
    with pytest.raises(ArrayError, match="reversed partner"):
        matched_array(new_layout(), Array(Unit("sg13_hv_pmos", 1.0), members, plain), "VDD")


def test_a_lone_unit_may_have_an_odd_share():
    members = (Member("MC", "C", 1.0, 1, 1, "DC", "G", "VDD"),)
    drawn = matched_array(new_layout(), Array(Unit("sg13_hv_pmos", 1.0), members, ("dCd",)), "VDD")
    assert sum(1 for unit in drawn.units if unit.member) == 1


# ----------------------------------------------------------------------------
# Drawn array
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return layout, matched_array(layout, pair(series=2, parallel=3), "VDD", name="pair")


def test_each_stage_is_one_named_net(drawn):
    # finding M2: every parallel unit of a stage lands on one track per band
    layout, primitive = drawn
    for member in ("MA", "MB"):
        units = [unit for unit in primitive.units if unit.member == member]
        first = {(unit.source, unit.drain) for unit in units if unit.stage == 1}
        second = {(unit.source, unit.drain) for unit in units if unit.stage == 2}
        assert first == {("VDD", f"{member}_1")}
        assert second == {(f"{member}_1", "P" + member[-1])}
        assert len(primitive.tracks[f"{member}_1"]) == 1


def assert_two_cuts(layout, cell):
    for name in ("Via1", "Via2"):
        cuts = boxes(layout, cell, name)
        places = Counter((box.left, box.bottom) for box in cuts)
        step = CUTS[1] - CUTS[0]
        rows = {}
        for box in cuts:
            rows.setdefault(box.bottom, []).append(box.left)
        for box in cuts:
            stacked = (box.left, box.bottom + step) in places or (box.left, box.bottom - step) in places
            beside = any(0 < abs(left - box.left) <= PAD + 220 - 100 for left in rows[box.bottom])
            assert stacked or beside, f"{name} cut at {box} has no second cut"
        assert all(box.width() == box.height() == VIA for box in cuts)


def test_every_via_has_two_cuts(drawn):
    layout, primitive = drawn
    assert_two_cuts(layout, primitive.cell)


def test_tracks_are_of_one_length_and_order(drawn):
    layout, primitive = drawn
    extents = {(box.left, box.right) for boxes_ in primitive.tracks.values() for box in boxes_}
    assert len(extents) == 1
    heights = {net: [box.bottom for box in found] for net, found in primitive.tracks.items()}
    assert (heights["MA_1"][0] < heights["PA"][0]) == (heights["MB_1"][0] < heights["PB"][0])


def test_one_gate_strap_for_each_member_and_row(drawn):
    layout, primitive = drawn
    rows = {unit.row for unit in primitive.units}
    assert len(primitive.tracks["G"]) == len(rows)


def test_dummies_sit_on_the_bulk_net(drawn):
    layout, primitive = drawn
    dummies = [unit for unit in primitive.units if unit.member is None]
    assert len(dummies) == 2
    assert all((unit.source, unit.drain, unit.gate) == ("VDD",) * 3 for unit in dummies)


def metal_extraction(layout, cell):
    """Metal1 to Metal3 connectivity of a cell and its metal levels."""
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    levels = [extraction.make_layer(layer(layout, name), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    for level in levels:
        extraction.connect(level)
    for lower, upper in zip(levels, levels[1:]):
        extraction.connect(lower, upper)
    extraction.extract_netlist()
    return extraction, levels


def metal_nets(layout, cell, tracks):
    """Metal1 to Metal3 connectivity: the cluster of every track, by net."""
    extraction, levels = metal_extraction(layout, cell)
    clusters = {}
    for net, found in tracks.items():
        for box in found:
            probed = extraction.probe_net(levels[2], box.center())
            assert probed is not None, f"no metal under the track of {net}"
            clusters.setdefault(net, set()).add(probed.cluster_id)
    return clusters


def assert_nets_apart(layout, cell, tracks):
    clusters = metal_nets(layout, cell, tracks)
    for net, found in clusters.items():
        assert len(found) == 1, f"tracks of {net} are not joined"
    owners = Counter(next(iter(found)) for found in clusters.values())
    shorted = [net for net, found in clusters.items() if owners[next(iter(found))] > 1]
    assert not shorted, f"nets {sorted(shorted)} share metal"


def test_facing_rows_with_other_nets_keep_their_own_bands():
    members = (Member("MA", "A", 10.0, 1, 4, "PA", "GA", "VDD"),
               Member("MB", "B", 10.0, 1, 4, "PB", "GB", "VDD"))
    layout = new_layout()
    drawn = matched_array(layout, Array(PMOS, members, ("dABBAd", "dBAABd")), "VDD")
    assert len(drawn.tracks["GA"]) == 2 and len(drawn.tracks["PA"]) == 2
    assert_nets_apart(layout, drawn.cell, drawn.tracks)


def test_facing_rows_with_equal_nets_share_a_band():
    layout = new_layout()
    shared = matched_array(layout, Array(PMOS, pair(1, 4).members, ("dABBAd", "dABBAd")), "VDD")
    assert len(shared.tracks["PA"]) == 1 and len(shared.tracks["G"]) == 2
    assert_nets_apart(layout, shared.cell, shared.tracks)


# ----------------------------------------------------------------------------
# Block groups
# ----------------------------------------------------------------------------

NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"


@pytest.fixture(scope="module")
def block():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} missing, run make views")
    return netlist.read_subcircuit(NETLIST, "transconductor")


def units_and_ports(devices):
    """Unit names and ports of a group, read from the block netlist.

    The netlist is read here with a few lines of its own and not with
    harlin.netlist, because the cell under test is made by group(), so a
    fault of group() would otherwise show on both sides of the comparison.
    """
    lines = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt transconductor "))
    end = lines.index(".ends", start)
    block_ports = lines[start].split()[2:]
    instances = [line.split() for line in lines[start + 1:end] if line.startswith("X")]

    # device of a unit, XM5A to M5 and XMC5 to MC5
    def device_of(words):
        return re.match(r"X(M[A-Z]*\d+)", words[0]).group(1)

    inside = [words for words in instances if device_of(words) in devices]
    outside = [words for words in instances if device_of(words) not in devices]
    used = {net for words in inside for net in words[1:5]}
    reached = {net for words in outside for net in words[1:5]}
    ports = [net for net in block_ports if net in used]
    ports += sorted((used & reached) - set(ports))
    return sorted(words[0] for words in inside), ports


ONE_ROW = layouts.Mirror("pmos_mirror_one_row", layouts.GROUPS[0].mirror, layouts.GROUPS[0].cascode, 1)


@pytest.mark.parametrize("group", layouts.GROUPS + [ONE_ROW],
                         ids=[group.name for group in layouts.GROUPS + [ONE_ROW]])
def test_every_mirror_group_of_the_block_is_drawn(group, block):
    layout, text = layouts.build(group, block)
    top = layout.top_cells()
    assert len(top) == 1 and top[0].name == group.name
    units, ports = units_and_ports(group.mirror + group.cascode)
    names = sorted(line.split()[0] for line in text.splitlines() if line.startswith("X"))
    assert names == units, "units differ from the block netlist"
    header = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    assert header == ports, "ports differ from the block netlist"
    labels = {shape.text_string for shape in top[0].shapes(layer(layout, "Metal2.text")).each()}
    labels |= {shape.text_string for shape in top[0].shapes(layer(layout, "Metal1.text")).each()}
    assert labels == set(ports)
    gates = kdb.Region(top[0].begin_shapes_rec(layer(layout, "GatPoly")))
    activ = kdb.Region(top[0].begin_shapes_rec(layer(layout, "Activ")))
    channels = (gates & activ).count()
    dummies = 2 * (group.rows + (1 if group.cascode else 0))
    if group.rows == 1 and len(group.mirror) == 5:
        assert top[0].dbbox().width() > 600
    assert channels == len(units) + dummies
    assert_two_cuts(layout, top[0])
    mirror, cascode, ports, instances, bulk, shared = layouts.mirror_arrays(block, group)
    fresh = new_layout()
    primitive = cascode_mirror(fresh, mirror, cascode, bulk, shared_drains=shared)
    assert_nets_apart(fresh, primitive.cell, primitive.tracks)
    assert all(linked_dummies(fresh, primitive.cell, primitive, bulk))


@pytest.mark.parametrize("cell", layouts.ARRAYS, ids=[cell.name for cell in layouts.ARRAYS])
def test_made_up_arrays_are_drawn(cell):
    layout, text = layouts.build(cell)
    unit = cell.array.unit
    units = sum(member.series * member.parallel for member in cell.array.members)
    assert text.count("\nXM") == units * unit.fingers
    fresh = new_layout()
    primitive = matched_array(fresh, cell.array, cell.bulk)
    assert_two_cuts(fresh, primitive.cell)
    assert_nets_apart(fresh, primitive.cell, primitive.tracks)


# ----------------------------------------------------------------------------
# Packing
# ----------------------------------------------------------------------------

def single_stage_pair():
    members = (Member("MA", "A", 2.0, 4, 1, "DA", "G", "VSS"),
               Member("MB", "B", 2.0, 4, 1, "DB", "G", "VSS"))
    return Array(Unit("sg13_hv_nmos", 1.0), members, ("dABABBABAd",))


def test_stage_nets_of_single_units_share_lanes():
    layout = new_layout()
    drawn = matched_array(layout, single_stage_pair(), "VSS")
    full = drawn.tracks["VSS"][0].width()
    stages = {net: found for net, found in drawn.tracks.items() if "_" in net}
    assert len(stages) == 6 and all(len(found) == 1 for found in stages.values())
    assert all(found[0].width() < full for found in stages.values())
    lanes = Counter(round(found[0].bottom, 3) for found in stages.values())
    assert max(lanes.values()) >= 2 and len(lanes) < 6
    assert_nets_apart(layout, drawn.cell, drawn.tracks)


def test_stage_nets_of_parallel_units_keep_whole_tracks(drawn):
    layout, primitive = drawn
    full = primitive.tracks["G"][0].width()
    assert all(box.width() == full for box in primitive.tracks["MA_1"] + primitive.tracks["MB_1"])


def linked_dummies(layout, cell, primitive, bulk):
    """Dummies whose contact column joins the bulk track on metal."""
    extraction, levels = metal_extraction(layout, cell)
    rail = extraction.probe_net(levels[2], primitive.tracks[bulk][0].center()).cluster_id
    found = []
    for unit in primitive.units:
        if unit.member is None:
            gate = unit.gates[0]
            column = kdb.DPoint(gate.left - 0.19, gate.center().y)
            net = extraction.probe_net(levels[0], column)
            found.append(net is not None and net.cluster_id == rail)
    return found


def test_every_dummy_reaches_the_bulk(drawn):
    layout, primitive = drawn
    found = linked_dummies(layout, primitive.cell, primitive, "VDD")
    assert found and all(found)


def test_a_dummy_left_unlinked_is_seen():
    # the check above on a dummy whose column metal is cut away
    layout = new_layout()
    drawn = matched_array(layout, single_stage_pair(), "VSS")
    dummy = next(unit for unit in drawn.units if unit.member is None)
    gate = dummy.gates[0]
    cut = kdb.Box(kdb.DBox(gate.left - 0.6, gate.bottom - 3, gate.left - 0.05, gate.top + 3).to_itype(0.001))
    metal = drawn.cell.shapes(layer(layout, "Metal1"))
    region = kdb.Region(metal) - kdb.Region(cut)
    metal.clear()
    metal.insert(region)
    assert not all(linked_dummies(layout, drawn.cell, drawn, "VSS"))


def test_cascodes_stand_beside_the_lowest_mirror_row():
    members = (Member("MA", "A", 10.0, 1, 2, "PA", "G", "VDD"),
               Member("MB", "B", 10.0, 1, 2, "PB", "G", "VDD"))
    cascodes = (Member("MCA", "C", 10.0, 1, 1, "DA", "VC", "PA"),
                Member("MCB", "D", 10.0, 1, 1, "DB", "VC", "PB"))
    mirror = Array(PMOS, members, ("dABBAd",))
    cascode = Array(Unit("sg13_hv_pmos", 1.0), cascodes, ("dCDd",))
    layout = new_layout()
    beside = cascode_mirror(layout, mirror, cascode, "VDD", name="beside")
    below = cascode_mirror(layout, mirror, cascode, "VDD", name="below", beside=False)
    lows = {unit.member: unit.gates[0].bottom for unit in beside.units if unit.member}
    assert lows["MCA"] == lows["MA"] and lows["MCB"] == lows["MB"]
    assert beside.bbox.height() < below.bbox.height() - 10
    assert_nets_apart(layout, beside.cell, beside.tracks)
    assert all(linked_dummies(layout, beside.cell, beside, "VDD"))


# The matched block's area budget gives these parts to the group cells, as
# the bounding box that sign-off reports as each cell's area.
PARTS = [(("pmos_mirror",), 14000.0), (("bias_sinks", "s1_copy", "s2_copy"), 8500.0)]


@pytest.fixture(scope="module")
def group_areas(block):
    areas = {}
    for group in layouts.GROUPS:
        layout, text = layouts.build(group, block)
        box = layout.top_cells()[0].dbbox()
        areas[group.name] = box.width() * box.height()
    return areas


@pytest.mark.parametrize("names, budget", PARTS, ids=["+".join(names) for names, budget in PARTS])
def test_group_cells_keep_their_part_of_the_area_budget(names, budget, group_areas):
    area = sum(group_areas[name] for name in names)
    print(f"{' + '.join(names)}: {area:.0f} um2 of {budget:.0f} um2")
    assert area <= budget
