# ----------------------------------------------------------------------------
# test_layout.py    transconductor placement and routing
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import sizes_file
from harlin import params
from harlin.primitive import Primitive

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "small_block.spice"
SIZES = ROOT / "cells" / "transconductor" / "sizes.spice"

spec = importlib.util.spec_from_file_location("block_layout", ROOT / "cells" / "transconductor" / "layout.py")
layout_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_script)

VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}


# ----------------------------------------------------------------------------
# Stand-in primitives
# ----------------------------------------------------------------------------

def stand_in_unit(layout, device):
    """Three Metal2 pins on the top edge of a box sized like a real unit."""
    width, height = layout_script.dbu(device.l + 3.0), layout_script.dbu(device.w + 2.0)
    name = f"stand_{device.kind}_{layout_script.dbu(device.w)}_{layout_script.dbu(device.l)}_{device.ng}"
    if layout.has_cell(name):
        cell = layout.cell(name)
    else:
        cell = layout.create_cell(name)
    pins = {}
    for pin, x in (("S", 300), ("D", width // 2 - 200), ("G", width - 700)):
        box = kdb.Box(x, height - 600, x + 400, height)
        cell.shapes(layout.layer(10, 0)).insert(box)
        pins[pin] = [("Metal2", kdb.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))]
    return Primitive(cell=cell, pins=pins, bbox=kdb.DBox(0, 0, width / 1000, height / 1000))


def stand_in_ring(layout, kind, width, height):
    """Four Metal1 sides, 0.5 um wide, 0.5 um outside the inner area."""
    name = f"stand_{kind}_{layout_script.dbu(width)}_{layout_script.dbu(height)}"
    cell = layout.cell(name) if layout.has_cell(name) else layout.create_cell(name)
    sides = [kdb.DBox(-1.0, -1.0, width + 1.0, -0.5), kdb.DBox(-1.0, height + 0.5, width + 1.0, height + 1.0),
             kdb.DBox(-1.0, -1.0, -0.5, height + 1.0), kdb.DBox(width + 0.5, -1.0, width + 1.0, height + 1.0)]
    for side in sides:
        cell.shapes(layout.layer(8, 0)).insert(side.to_itype(0.001))
    return Primitive(cell=cell, pins={"ring": [("Metal1", side) for side in sides]},
                     bbox=kdb.DBox(-1.0, -1.0, width + 1.0, height + 1.0))


def small_block(row_width=40.0, path=SMALL):
    netlist = layout_script.read_netlist(path)
    layout = kdb.Layout()
    layout.dbu = 0.001
    block, top = layout_script.build(netlist, layout, stand_in_unit, stand_in_ring, row_width=row_width)
    return block, top, layout


def write_netlist(tmp_path, lines):
    path = tmp_path / "block.spice"
    path.write_text("\n".join([".subckt transconductor VDD VSS INP INN OUT IBIAS"] + lines + [".ends", ".end", ""]))
    return path


# ----------------------------------------------------------------------------
# Connectivity of the plan
# ----------------------------------------------------------------------------

def shapes_of(block):
    shapes = [(wire.layer, wire.box, wire.net) for wire in block.wires]
    for unit in block.units:
        shapes += [("Metal2", pin.box, pin.net) for pin in unit.pins]
    for ring in block.rings:
        net = "VDD" if ring.kind == "pmos" else "VSS"
        shapes += [("Metal1", ring.side, net)]
    return shapes


def joined(first, second):
    (layer_a, box_a, _), (layer_b, box_b, _) = first, second
    if layer_a == layer_b:
        return box_a.touches(box_b)
    if layer_a in VIA_METALS and layer_b in VIA_METALS[layer_a]:
        return box_b.contains(box_a.p1) and box_b.contains(box_a.p2)
    if layer_b in VIA_METALS and layer_a in VIA_METALS[layer_b]:
        return box_a.contains(box_b.p1) and box_a.contains(box_b.p2)
    return False


def components(shapes):
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            if joined(shapes[first], shapes[second]):
                parent[find(first)] = find(second)
    groups = {}
    for index, shape in enumerate(shapes):
        groups.setdefault(find(index), set()).add(shape[2])
    return list(groups.values())


def check_block(block):
    groups = components(shapes_of(block))
    shorted = [group for group in groups if len(group) > 1]
    assert not shorted, f"nets joined by the routing: {shorted}"
    split = {}
    for group in groups:
        for net in group:
            split[net] = split.get(net, 0) + 1
    assert all(count == 1 for count in split.values()), {net: n for net, n in split.items() if n > 1}


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_reads_small_netlist():
    netlist = layout_script.read_netlist(SMALL)
    assert netlist.ports == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    assert len(netlist.devices) == 14
    m9 = next(device for device in netlist.devices if device.name == "XM9")
    assert (m9.model, m9.w, m9.l, m9.ng, m9.drain, m9.gate) == ("sg13_hv_pmos", 10.0, 2.0, 2, "OUT", "D1")


@pytest.mark.parametrize("line, message", [
    ("XM1 D INP S VSS sg13_lv_nmos w=4u l=10u ng=1 m=1", "unknown device"),
    ("XR1 A B rppd w=1u l=10u", "unknown device"),
    ("XM1 D INP S sg13_hv_nmos", "four nodes"),
    ("XM1 D INP S VSS sg13_hv_nmos w=4u l=10u ng=1 m=2", "m=2"),
    ("XM1 D INP S VDD sg13_hv_nmos w=4u l=10u ng=1 m=1", "bulk"),
    ("XM1 D INP S VSS sg13_hv_pmos w=4u l=10u ng=1 m=1", "bulk"),
    ("XM1 D INP S VSS sg13_hv_nmos w=4u l=10.005u ng=1 m=1", "outside"),
    ("XM1 D INP S VSS sg13_hv_nmos w=10.005u l=10u ng=1 m=1", "outside"),
    ("XM1 D INP S VSS sg13_hv_nmos w=4.001u l=10u", "grid"),
    ("XM1 D INP S VSS sg13_hv_nmos w=4u l=10u as=1p", "parameter"),
    ("XM1 D INP S VSS sg13_hv_nmos w=4x l=10u", "number"),
    ("XM1 D INP S VSS sg13_hv_nmos l=10u", "needs w and l"),
    ("R1 A B 1k", "cannot read"),
    (".param x=1", "cannot read"),
])
def test_bad_lines_raise(tmp_path, line, message):
    path = write_netlist(tmp_path, [line])
    with pytest.raises(layout_script.NetlistError, match=message):
        layout_script.read_netlist(path)


def test_limits_themselves_are_read(tmp_path):
    path = write_netlist(tmp_path, ["XM1 D INP S VSS sg13_hv_nmos w=10u l=10u ng=1 m=1"])
    device = layout_script.read_netlist(path).devices[0]
    assert (device.w, device.l) == (10.0, 10.0)


def test_missing_or_broken_netlists_raise(tmp_path):
    with pytest.raises(layout_script.NetlistError, match="no such netlist"):
        layout_script.read_netlist(tmp_path / "absent.spice")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt transconductor VDD VSS INP\nXM1 D INP S VSS sg13_hv_nmos w=4u l=10u\n")
    with pytest.raises(layout_script.NetlistError, match="no complete"):
        layout_script.read_netlist(broken)
    other = tmp_path / "other.spice"
    other.write_text(".subckt mirror VDD VSS\n.ends\n")
    with pytest.raises(layout_script.NetlistError, match="unexpected subcircuit"):
        layout_script.read_netlist(other)
    twice = write_netlist(tmp_path, ["XM1 D INP S VSS sg13_hv_nmos w=4u l=10u"] * 2)
    with pytest.raises(layout_script.NetlistError, match="twice"):
        layout_script.read_netlist(twice)


# ----------------------------------------------------------------------------
# Agreement with the sizes file
# ----------------------------------------------------------------------------

def two_unit_sizes(tmp_path, **change):
    values = {"m1_w": 4, "m1_l": 10, "m1_series": 1, "m1_parallel": 2, "ib": 1e-6}
    values.update(change)
    path = tmp_path / "two.spice"
    path.write_text(params.line(values.items()) + "\n")
    return layout_script.read_sizes(path)


def test_schematic_netlist_agrees_with_the_sizes(schematic_netlist):
    netlist = layout_script.read_netlist(schematic_netlist)
    layout_script.check_sizes(netlist, layout_script.read_sizes(SIZES))


@pytest.mark.parametrize("name, message", [("m1_w", "the unit of M1 "), ("m5_parallel", "M5 has")])
def test_sizes_that_disagree_with_the_netlist_fail(tmp_path, capsys, schematic_netlist, name, message):
    path = sizes_file(tmp_path, {name: params.read(SIZES)[name] + 1})
    netlist = layout_script.read_netlist(schematic_netlist)
    with pytest.raises(layout_script.SizesError, match=message):
        layout_script.check_sizes(netlist, layout_script.read_sizes(path))
    gds = tmp_path / "block.gds"
    assert layout_script.main([str(schematic_netlist), str(gds), "--sizes", str(path)]) == 1
    assert message in capsys.readouterr().err
    assert not gds.exists()


def test_unit_count_and_size_must_match(tmp_path):
    pair = write_netlist(tmp_path, ["XM1A D INP S VSS sg13_hv_nmos w=4u l=10u",
                                    "XM1B D INP S VSS sg13_hv_nmos w=4u l=10u"])
    netlist = layout_script.read_netlist(pair)
    layout_script.check_sizes(netlist, two_unit_sizes(tmp_path))
    for change, message in [({"m1_parallel": 1}, "M1 has 2 units, not 1"),
                            ({"m1_parallel": 3}, "M1 has 2 units, not 3"),
                            ({"m1_series": 2, "m1_parallel": 2}, "not 4"),
                            ({"m1_w": 4.005}, "XM1A is 4 x 10 um"),
                            ({"m1_l": 9.995}, "XM1B is 4 x 10 um")]:
        with pytest.raises(layout_script.SizesError, match=message):
            layout_script.check_sizes(netlist, two_unit_sizes(tmp_path, **change))


def test_unit_without_a_device_fails(tmp_path):
    lines = ["XM1A D INP S VSS sg13_hv_nmos w=4u l=10u", "XM1B D INP S VSS sg13_hv_nmos w=4u l=10u",
             "XM12 D INN S VSS sg13_hv_nmos w=4u l=10u"]
    netlist = layout_script.read_netlist(write_netlist(tmp_path, lines))
    with pytest.raises(layout_script.SizesError, match="XM12 is a unit of no device"):
        layout_script.check_sizes(netlist, two_unit_sizes(tmp_path))


def test_unit_of_two_devices_fails(tmp_path):
    lines = ["XM1A D INP S VSS sg13_hv_nmos w=4u l=10u"]
    netlist = layout_script.read_netlist(write_netlist(tmp_path, lines))
    sizes = two_unit_sizes(tmp_path, m1a_w=4, m1a_l=10, m1a_series=1, m1a_parallel=1)
    with pytest.raises(layout_script.SizesError, match="could be a unit of"):
        layout_script.check_sizes(netlist, sizes)


def test_missing_or_incomplete_sizes_fail(tmp_path, schematic_netlist):
    with pytest.raises(params.ParamError, match="missing"):
        layout_script.read_sizes(tmp_path / "absent.spice")
    with pytest.raises(params.ParamError, match="m5_l"):
        layout_script.read_sizes(sizes_file(tmp_path, drop=["m5_l"]))
    with pytest.raises(params.ParamError, match="m1_series = 1.5 is not a whole count"):
        two_unit_sizes(tmp_path, m1_series=1.5)
    with pytest.raises(params.ParamError, match="M1 has a unit of 0 x 10 um"):
        two_unit_sizes(tmp_path, m1_w=0)
    bias_only = tmp_path / "bias.spice"
    bias_only.write_text(".param ib = 1e-6\n")
    with pytest.raises(layout_script.SizesError, match="no device sizes"):
        layout_script.read_sizes(bias_only)
    assert layout_script.main([str(schematic_netlist), str(tmp_path / "block.gds"),
                               "--sizes", str(tmp_path / "absent.spice")]) == 1


# ----------------------------------------------------------------------------
# Placement and routing with stand-in primitives
# ----------------------------------------------------------------------------

def test_small_block_is_connected_without_shorts():
    block, top, layout = small_block()
    assert len(block.rings) >= 3
    assert {ring.kind for ring in block.rings} == {"nmos", "pmos"}
    check_block(block)


def test_stubs_keep_their_own_columns():
    block, top, layout = small_block()
    for ring in block.rings:
        for layer in ("Metal2", "Metal4"):
            stubs = [wire for wire in block.wires if wire.role == "stub" and wire.layer == layer
                     and ring.channel_bottom - 2000 <= wire.box.center().y <= ring.channel_top + 2000]
            columns = sorted((wire.box.left, wire.box.right) for wire in stubs)
            for (_, right), (left, _) in zip(columns, columns[1:]):
                assert left - right >= 210, f"{layer} stubs closer than 0.21 um"


def test_different_nets_never_touch_on_one_layer():
    block, top, layout = small_block()
    shapes = shapes_of(block)
    for index, (layer, box, net) in enumerate(shapes):
        for other_layer, other_box, other_net in shapes[index + 1:]:
            if layer == other_layer and net != other_net:
                assert not box.touches(other_box), f"{net} touches {other_net} on {layer}"


def test_shared_nets_reach_their_trunks():
    block, top, layout = small_block()
    assert "VSS" in block.trunks and "VDD" in block.trunks
    for net, x in block.trunks.items():
        tracks = [wire.box for wire in block.wires if wire.net == net and wire.role == "track"]
        assert len(tracks) >= 2
        assert all(box.left <= x - 150 for box in tracks)
    single = {wire.net for wire in block.wires if wire.role == "track"} - set(block.trunks)
    for net in single:
        assert sum(wire.net == net and wire.role == "track" for wire in block.wires) == 1


def test_every_port_is_labelled_on_its_own_net():
    block, top, layout = small_block()
    texts = {}
    for shape in top.shapes(layout.layer(30, 25)).each():
        texts[shape.text.string] = shape.text.trans.disp
    assert sorted(texts) == sorted(block.netlist.ports)
    for port, position in texts.items():
        tracks = [wire.box for wire in block.wires if wire.net == port and wire.layer == "Metal3"]
        assert any(box.contains(kdb.Point(position.x, position.y)) for box in tracks)
    pins = [shape.box for shape in top.shapes(layout.layer(30, 2)).each()]
    assert len(pins) == len(block.netlist.ports)


def test_rings_and_rows_stay_apart():
    block, top, layout = small_block()
    outlines = [ring.outline for ring in block.rings]
    for first, second in zip(outlines, outlines[1:]):
        assert second.bottom - first.top >= layout_script.RING_GAP
    for ring in block.rings:
        inner = kdb.Box(ring.x, ring.y, ring.x + ring.width, ring.y + ring.height)
        for row in ring.rows:
            for unit in row:
                box = unit.trans * layout_script.dbu_box(unit.primitive.bbox)
                assert (inner & box) == box


def test_row_width_search_is_no_worse_than_a_fixed_width():
    searched, _, _ = small_block(row_width=None)
    for width in (20.0, 40.0, 80.0):
        fixed, _, _ = small_block(row_width=width)
        assert searched.area_um2 <= fixed.area_um2 + 1e-6


def test_gds_is_deterministic(tmp_path):
    for name in ("first.gds", "second.gds"):
        block, top, layout = small_block()
        layout_script.write_gds(layout, tmp_path / name)
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


@pytest.mark.parametrize("extra, fails", [(0.0, False), (0.01, True)])
def test_row_height_limit(tmp_path, extra, fails):
    path = write_netlist(tmp_path, ["XM1 D INP S VSS sg13_hv_nmos w=4u l=10u",
                                    "XM2 D INN S VSS sg13_hv_nmos w=4u l=10u",
                                    "XM3 VDD IBIAS OUT VSS sg13_hv_nmos w=4u l=10u"])
    netlist = layout_script.read_netlist(path)
    height = layout_script.LATCHUP_ROW / 1000 + extra

    def tall_unit(layout, device):
        unit = stand_in_unit(layout, device)
        return Primitive(unit.cell, {name: [("Metal2", kdb.DBox(box.left, height - 0.6, box.right, height))]
                                     for name, [(layer, box)] in unit.pins.items()},
                         kdb.DBox(0, 0, unit.bbox.width(), height))

    layout = kdb.Layout()
    if fails:
        with pytest.raises(layout_script.LayoutError, match="LU.b"):
            layout_script.build(netlist, layout, tall_unit, stand_in_ring, row_width=40.0)
    else:
        layout_script.build(netlist, layout, tall_unit, stand_in_ring, row_width=40.0)


def test_ring_side_is_the_leftmost_in_any_order():
    ring = stand_in_ring(kdb.Layout(), "ptap", 10.0, 8.0)
    for pins in (ring.pins["ring"], list(reversed(ring.pins["ring"]))):
        side = layout_script.ring_side(Primitive(ring.cell, {"ring": pins}, ring.bbox), "ring")
        assert (side.left, side.right) == (-1000, -500)


@pytest.mark.parametrize("width, fails", [(0.21, False), (0.205, True)])
def test_ring_side_width_limit(width, fails):
    sides = [("Metal1", kdb.DBox(-width, 0, 0, 5.0)), ("Metal1", kdb.DBox(4.0, 0, 4.0 + width, 5.0))]
    primitive = Primitive(None, {"ring": sides}, kdb.DBox(-width, 0, 4.0 + width, 5.0))
    if fails:
        with pytest.raises(layout_script.LayoutError, match="too narrow"):
            layout_script.ring_side(primitive, "ring")
    else:
        assert layout_script.ring_side(primitive, "ring").width() == 210


def test_pin_with_two_boxes_raises():
    unit = stand_in_unit(kdb.Layout(), layout_script.read_netlist(SMALL).devices[0])
    unit.pins["D"] = unit.pins["D"] * 2
    with pytest.raises(layout_script.LayoutError, match="exactly one Metal2 box"):
        layout_script.metal2_pin(unit, "D", "unit")


@pytest.mark.parametrize("gap, fails", [(0.51, False), (0.505, True)])
def test_stub_column_limit(gap, fails):
    pins = [layout_script.Pin("XM1", "S", "A", kdb.Box(0, 0, 400, 600)),
            layout_script.Pin("XM2", "D", "B", kdb.Box(layout_script.dbu(gap), 0,
                                                          layout_script.dbu(gap) + 400, 600))]
    unit = layout_script.Placed(None, None, pins=pins)
    if fails:
        with pytest.raises(layout_script.LayoutError, match="share a column"):
            layout_script.check_columns([unit])
    else:
        layout_script.check_columns([unit])


def test_command_line_fails_on_a_bad_netlist(tmp_path, capsys):
    path = write_netlist(tmp_path, ["XM1 D INP S VSS sg13_lv_nmos w=4u l=10u"])
    assert layout_script.main([str(path), str(tmp_path / "block.gds")]) == 1
    assert "unknown device" in capsys.readouterr().err
    assert not (tmp_path / "block.gds").exists()


def test_port_without_a_device_raises(tmp_path):
    path = write_netlist(tmp_path, ["XM1 D INP S VSS sg13_hv_nmos w=4u l=10u"])
    netlist = layout_script.read_netlist(path)
    layout = kdb.Layout()
    with pytest.raises(layout_script.LayoutError, match="port INN"):
        layout_script.build(netlist, layout, stand_in_unit, stand_in_ring, row_width=40.0)


def test_pin_off_the_edge_raises(tmp_path):
    netlist = layout_script.read_netlist(SMALL)

    def sunken_unit(layout, device):
        unit = stand_in_unit(layout, device)
        pins = dict(unit.pins)
        layer, box = pins["G"][0]
        pins["G"] = [(layer, kdb.DBox(box.left, box.bottom - 0.1, box.right, box.top - 0.1))]
        return Primitive(unit.cell, pins, unit.bbox)

    with pytest.raises(layout_script.LayoutError, match="pin G"):
        layout_script.build(netlist, kdb.Layout(), sunken_unit, stand_in_ring, row_width=40.0)


# ----------------------------------------------------------------------------
# The block itself
# ----------------------------------------------------------------------------

def test_block_from_the_schematic(schematic_netlist):
    netlist = layout_script.read_netlist(schematic_netlist)
    layout = kdb.Layout()
    layout.dbu = 0.001
    block, top = layout_script.build(netlist, layout)
    assert len(block.units) == len(netlist.devices)
    check_block(block)
