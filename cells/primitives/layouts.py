#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layouts.py    primitive test layouts and their netlists
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import netlist, tech                                       # noqa: E402
from harlin.guard_ring import guard_ring                                # noqa: E402
from harlin.matched_array import Array, Member, Unit, cascode_mirror, interleave, matched_array  # noqa: E402
from harlin.unit_mos import unit_mos                                    # noqa: E402

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

class GeneratorError(ValueError):
    pass


RING_OF   = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap"}
BULK_OF   = {"ptap": "VSS", "ntap": "VDD"}
PIN_NAMES = ("D", "G", "S")

# Unit 1 of each row is the fitted mirror unit of beta_vt.toml, read from
# there, so that the units bench has a hand value for it. Units 2 and 5 of
# the NMOS row, and 4 and 5 of the PMOS row, are equal pairs.

TABLE = ROOT / "cells" / "transconductor" / "beta_vt.toml"


def fitted_unit(role, table=TABLE):
    """Width, length, fingers and series of a fitted role's unit."""
    with open(table, "rb") as handle:
        fits = [fit for fit in tomllib.load(handle).get("fit", []) if fit.get("role") == role]
    units = {(fit["width_um"], fit["length_um"], 1, fit["series"]) for fit in fits}
    if len(units) != 1:
        raise GeneratorError(f"{table.name}: {len(units)} units for role {role}, expected one")
    return units.pop()


#            w     l      ng  series
NMOS_ROW = [fitted_unit("nmos_mirror"),
            (2.0,  1.0,   3,  1),
            (0.3,  0.45,  1,  1),
            (1.0,  0.5,   2,  3),
            (2.0,  1.0,   3,  1)]
PMOS_ROW = [fitted_unit("pmos_mirror"),
            (10.0, 0.5,   3,  1),
            (0.3,  0.4,   2,  2),
            (2.0,  0.4,   1,  1),
            (2.0,  0.4,   1,  1)]


@dataclass(frozen=True)
class Row:
    """Units abutted left to right inside the ring of their device."""
    name: str
    device: str
    units: tuple


@dataclass(frozen=True)
class Mirror:
    """A mirror group of the block, its devices read from the block netlist.

    patterns, if given, replace the interleaved rows of the mirror devices,
    and order gives each device's stages and mirrored units in reading
    order, as the matched array takes them.
    """
    name: str
    mirror: tuple
    cascode: tuple
    rows: int
    patterns: tuple = ()
    order: tuple = ()


NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"

# Every mirror group of the block, as the block layout will draw them. The
# PMOS mirror has 60 units of 10/10 um, and one row would be 680 um long, so
# it is drawn in four rows, stage 1 in the upper two and stage 2 in the lower
# two. Each member has three units in a row, and the second row of each pair
# is the first reversed, so every leg shares the centroid of its reference
# stage by stage.
#
# The NMOS devices have one unit per stage, which no row can centre. Their
# rows, stage orders and mirrored units were found by a search outside the
# repository, over the per-unit sensitivities of make gradient at tt 27 C,
# ss -40 C and ff 85 C: each group's weighted sum stays below 1 uV at
# 1 mV/mm at all three, every member has two of its four units mirrored,
# and the stage nets of every pair that a bench compares run the same
# lengths, because a narrow stage track of unequal length moves the ratio.
GROUPS = [
    Mirror("pmos_mirror", ("M5", "M6", "M7", "M8", "M9"), ("MC5", "MC6", "MC7", "MC8", "MC9"), 4),
    Mirror("bias_sinks", ("M17", "M15", "M16", "MB1"), (), 1,
           ("dBACCBABDCDAACBDDd",), (("2314", "1010"), ("3241", "0101"), ("4132", "1010"), ("1234", "1001"))),
    Mirror("s1_copy", ("M10", "M11"), (), 1,
           ("dBAAABBABd",), (("1423", "0101"), ("4312", "1100"))),
    Mirror("s2_copy", ("M13", "M14", "M12"), ("MC12",), 1,
           ("dBBAACCBBAACCd",), (("1423", "0101"), ("1423", "0101"), ("1423", "0101"))),
]

@dataclass(frozen=True)
class Arrayed:
    """A matched array of made-up members, for shapes the block does not use."""
    name: str
    array: Array
    bulk: str


# Two fingers at the least NMOS length with members of unequal W, whose
# facing rows carry other nets, and three fingers at the least PMOS length
# with one unit of each member per row, in a reversed pair of rows.
ARRAYS = [
    Arrayed("nmos_array",
            Array(Unit("sg13_hv_nmos", 0.45, 2),
                  (Member("MA", "A", 2.0, 2, 2, "DA", "GA", "VSS"),
                   Member("MB", "B", 1.0, 2, 2, "DB", "GB", "VSS")),
                  ("dABBAd", "dBAABd")),
            "VSS"),
    Arrayed("pmos_array",
            Array(Unit("sg13_hv_pmos", 0.4, 3),
                  (Member("MA", "A", 0.5, 1, 2, "DA", "G", "VDD"),
                   Member("MB", "B", 0.5, 1, 2, "DB", "G", "VDD")),
                  ("dABd", "dBAd")),
            "VDD"),
]

CELLS = [
    Row("nmos_row", "sg13_hv_nmos", tuple(NMOS_ROW)),
    Row("pmos_row", "sg13_hv_pmos", tuple(PMOS_ROW)),
] + GROUPS + ARRAYS


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


def unit_devices(index, model, w, l, ng, series, bulk):
    """Devices of one unit, one per finger and series gate.

    Contact columns alternate source and drain from the left, and the gates
    of one finger share Activ with no contact between them, so a stack has
    series - 1 inner nodes.
    """
    drain, gate, source = (f"{pin}{index}" for pin in PIN_NAMES)
    devices = []
    for finger in range(ng):
        left, right = (source, drain) if finger % 2 == 0 else (drain, source)
        inner = [f"N{index}_{finger + 1}_{node + 1}" for node in range(series - 1)]
        nodes = [left] + inner + [right]
        for stage in range(series):
            low, high = nodes[stage], nodes[stage + 1]
            if left == source:
                devices.append(Device(high, gate, low, bulk, model, w, l))
            else:
                devices.append(Device(low, gate, high, bulk, model, w, l))
    return devices


def spice_text(name, ports, devices):
    lines = [f"* {name} from cells/primitives/layouts.py", f".subckt {name} {' '.join(ports)}"]
    for number, device in enumerate(devices, start=1):
        lines.append(f"XM{number} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.w:g}u l={device.l:g}u ng=1 m=1")
    lines += [".ends", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def dbu_box(box):
    return kdb.Box(tech.to_dbu(box.left), tech.to_dbu(box.bottom),
                   tech.to_dbu(box.right), tech.to_dbu(box.top))


def place(top, primitive, x, y):
    top.insert(kdb.CellInstArray(primitive.cell.cell_index(), kdb.Trans(x, y)))


def label(layout, top, metal, port, box):
    """Metal box, pin shape and text of one port in the top cell."""
    top.shapes(tech.layer(layout, metal)).insert(box)
    top.shapes(tech.layer(layout, metal + ".pin")).insert(box)
    centre = box.center()
    top.shapes(tech.layer(layout, metal + ".text")).insert(kdb.Text(port, kdb.Trans(centre.x, centre.y)))


def label_ring(layout, top, ring, port):
    """Bulk port on the left Metal1 side of the ring."""
    sides = [dbu_box(box) for metal, box in ring.pins["ring"] if metal == "Metal1"]
    left = min(sides, key=lambda box: (box.left, -box.height()))
    label(layout, top, "Metal1", port, left)


def draw_row(layout, cell):
    if cell.device not in RING_OF:
        raise GeneratorError(f"unknown device {cell.device!r}, expected one of {sorted(RING_OF)}")
    if not cell.units:
        raise GeneratorError("a row needs at least one unit")
    kind = RING_OF[cell.device]
    bulk = BULK_OF[kind]

    units = []
    for sizes in cell.units:
        if len(sizes) != 4:
            raise GeneratorError(f"unit {sizes!r} needs w, l, ng and series")
        w, l, ng, series = sizes
        units.append(unit_mos(layout, cell.device, w, l, ng=ng, series=series))

    # ring around the abutted units
    width = sum(dbu_box(unit.bbox).width() for unit in units)
    height = max(dbu_box(unit.bbox).height() for unit in units)
    ring = guard_ring(layout, kind, width / 1000, height / 1000)
    top = layout.create_cell(cell.name)
    place(top, ring, 0, 0)

    # units and their pin labels
    ports, devices = [], []
    x = 0
    for index, (unit, (w, l, ng, series)) in enumerate(zip(units, cell.units), start=1):
        place(top, unit, x, 0)
        for pin in PIN_NAMES:
            boxes = [dbu_box(box) for metal, box in unit.pins[pin] if metal == "Metal2"]
            if len(boxes) != 1:
                raise GeneratorError(f"{unit.cell.name}: pin {pin} needs one Metal2 box, found {len(boxes)}")
            port = f"{pin}{index}"
            label(layout, top, "Metal2", port, boxes[0].moved(kdb.Vector(x, 0)))
            ports.append(port)
        devices += unit_devices(index, cell.device, w, l, ng, series, bulk)
        x += dbu_box(unit.bbox).width()

    label_ring(layout, top, ring, bulk)
    ports.append(bulk)
    return top, ports, devices


# ----------------------------------------------------------------------------
# Mirror groups
# ----------------------------------------------------------------------------

LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def mirror_arrays(subcircuit, cell):
    """Mirror and cascode arrays of a group, its ports, instances and bulk."""
    stacks, instances, ports = netlist.group(subcircuit, cell.mirror + cell.cascode)
    by_name = {stack.name: stack for stack in stacks}
    letters = iter(LETTERS)

    def array(names, rows, patterns=(), order=()):
        if not names:
            return None
        chosen = [by_name[name.upper()] for name in names]
        shapes = {(stack.model, stack.l, stack.ng) for stack in chosen}
        if len(shapes) != 1:
            raise GeneratorError(f"{cell.name}: {', '.join(names)} differ in type, length or fingers")
        if order and len(order) != len(chosen):
            raise GeneratorError(f"{cell.name}: {len(order)} stage orders for {len(chosen)} devices")
        model, length, fingers = shapes.pop()
        members = tuple(Member(stack.name, next(letters), stack.w, stack.series, stack.parallel,
                               stack.drain, stack.gate, stack.source, *(order[number] if order else ()))
                        for number, stack in enumerate(chosen))
        if not patterns:
            patterns = interleave([(member.letter, member.series * member.parallel) for member in members], rows)
        return Array(Unit(model, length, fingers), members, tuple(patterns))

    bulks = {stack.bulk for stack in stacks}
    if len(bulks) != 1:
        raise GeneratorError(f"{cell.name}: devices on bulk nets {sorted(bulks)}")
    drains = [stack.drain for stack in stacks]
    shared = sorted({drain for drain in drains if drains.count(drain) > 1})
    mirror = array(cell.mirror, cell.rows, cell.patterns, cell.order)
    return mirror, array(cell.cascode, 1), ports, instances, bulks.pop(), shared


def draw_mirror(layout, cell, subcircuit):
    mirror, cascode, ports, instances, bulk, shared = mirror_arrays(subcircuit, cell)
    core = cascode_mirror(layout, mirror, cascode, bulk, name=f"{cell.name}_core", shared_drains=shared)
    top = layout.create_cell(cell.name)
    place(top, core, 0, 0)
    for port in ports:
        if port == bulk:
            sides = [dbu_box(box) for metal, box in core.pins[port] if metal == "Metal1"]
            label(layout, top, "Metal1", port, min(sides, key=lambda box: (box.left, -box.height())))
            continue
        tracks = [dbu_box(box) for metal, box in core.pins.get(port, []) if metal == "Metal2"]
        if not tracks:
            raise GeneratorError(f"{cell.name}: port {port} has no track")
        track = min(tracks, key=lambda box: (box.bottom, box.left))
        label(layout, top, "Metal2", port, kdb.Box(track.left, track.bottom, track.left + 2000, track.top))
    return top, ports, instances


def array_devices(cell):
    """Devices of an array's members, stage by stage and finger by finger,
    from the description alone and not from the drawn plan."""
    unit = cell.array.unit
    devices = []
    for member in cell.array.members:
        for stage in range(1, member.series + 1):
            source, drain = member.nets_of(stage)
            for _ in range(member.parallel * unit.fingers):
                devices.append(Device(drain, member.gate, source, cell.bulk, unit.device,
                                      member.w, unit.l))
    return devices


def draw_arrayed(layout, cell):
    core = matched_array(layout, cell.array, cell.bulk, name=f"{cell.name}_core")
    top = layout.create_cell(cell.name)
    place(top, core, 0, 0)
    # gates first, then each member's stage nets and drain
    members = cell.array.members
    nets = list(dict.fromkeys([member.gate for member in members] +
                              [net for member in members for stage in range(1, member.series + 1)
                               for net in member.nets_of(stage)]))
    ports = []
    for net in nets:
        if net == cell.bulk:
            continue
        track = dbu_box(core.tracks[net][0])
        label(layout, top, "Metal2", net, kdb.Box(track.left, track.bottom, min(track.right, track.left + 2000),
                                                  track.top))
        ports.append(net)
    sides = [dbu_box(box) for metal, box in core.pins[cell.bulk] if metal == "Metal1"]
    label(layout, top, "Metal1", cell.bulk, min(sides, key=lambda box: (box.left, -box.height())))
    ports.append(cell.bulk)
    return top, ports, array_devices(cell)


def build(cell, subcircuit=None):
    """Layout and netlist text of one cell."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    if isinstance(cell, Row):
        top, ports, devices = draw_row(layout, cell)
        text = spice_text(cell.name, ports, devices)
    elif isinstance(cell, Arrayed):
        top, ports, devices = draw_arrayed(layout, cell)
        text = spice_text(cell.name, ports, devices)
    elif isinstance(cell, Mirror):
        if subcircuit is None:
            subcircuit = netlist.read_subcircuit(NETLIST, "transconductor")
        top, ports, instances = draw_mirror(layout, cell, subcircuit)
        text = netlist.spice_text(cell.name, ports, instances, "the block netlist")
    else:
        raise GeneratorError(f"cannot draw {cell!r}")
    if len(layout.top_cells()) != 1:
        raise GeneratorError(f"layout holds {len(layout.top_cells())} top cells")
    return layout, text


def reference_text(name, text):
    """The cell's netlist as subcircuit NAME_reference, which a bench can
    place beside the extracted cell, because sign-off replaces a deck's own
    copy of a cell of the same name."""
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines) if line.startswith(f".subckt {name} ")]
    if len(heads) != 1:
        raise GeneratorError(f"{name}: {len(heads)} .subckt lines, expected one")
    lines[heads[0]] = lines[heads[0]].replace(f".subckt {name} ", f".subckt {name}_reference ", 1)
    return "\n".join([f"* {name}_reference: the schematic of {name} under its own name"] + lines)


def write_gds(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None, cells=None):
    cells = CELLS if cells is None else cells
    names = [cell.name for cell in cells]
    parser = argparse.ArgumentParser(description="Draw the primitive test layouts and write their netlists.")
    parser.add_argument("folder", help="output folder for CELL.gds, CELL.spice and CELL_reference.cir")
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"cells to write (default: all of {', '.join(names)})")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in names]
    if unknown:
        print(f"layouts.py: unknown cell {', '.join(unknown)}, expected one of {', '.join(names)}", file=sys.stderr)
        return 1
    chosen = [cell for cell in cells if not args.cells or cell.name in args.cells]

    # every cell is drawn before any file is written
    built = {}
    for cell in chosen:
        try:
            built[cell.name] = build(cell)
        except (ValueError, RuntimeError) as error:
            print(f"layouts.py: {cell.name}: {error}", file=sys.stderr)
            return 1

    folder = Path(args.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, (layout, netlist) in built.items():
            write_gds(layout, folder / f"{name}.gds")
            (folder / f"{name}.spice").write_text(netlist)
            (folder / f"{name}_reference.cir").write_text(reference_text(name, netlist))
    except (OSError, RuntimeError) as error:
        print(f"layouts.py: {error}", file=sys.stderr)
        return 1
    print(f"layouts.py: {', '.join(built)} written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
