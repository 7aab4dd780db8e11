#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py    transconductor placement and channel routing
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import params, tech  # noqa: E402

# ----------------------------------------------------------------------------
# Routing geometry in database units (nm)
# ----------------------------------------------------------------------------

WIRE          = 300        # stubs, tracks, trunks and pads
HALF          = WIRE // 2
VIA           = 190
PAD_LENGTH    = 500        # via pads, long enough for Mn.d
METAL_SPACE   = 210        # Mn.b
TRACK_PITCH   = WIRE + METAL_SPACE
TRUNK_PITCH   = WIRE + METAL_SPACE
TRACK_FIRST   = 300        # lower row edge to the first track
TRACK_LAST    = 860        # last track to the upper row edge
TRACK_OPEN    = 360        # last track to the channel top without an upper row
TRACK_MIN     = 1000       # shortest track, for Mn.d
BAND_VIA      = 250        # upper row edge to its stacked vias
BAND_METAL2   = 400        # upper row edge to the end of its Metal2 drop
SIDE_MARGIN   = 500        # ring inside to the first and last unit
RING_GAP      = 2000       # between ring outlines, beyond NW.b1
SPINE_GAP     = 600        # spine to the ring outlines
UNIT_GAP      = 0          # between abutted units of a row
LATCHUP_ROW   = 18000      # tallest row that keeps LU.b inside a ring

DEVICE_KINDS  = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RING_KINDS    = {"nmos": "ptap", "pmos": "ntap"}
PIN_NAMES     = ("D", "G", "S")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


class SizesError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int

    @property
    def kind(self):
        return DEVICE_KINDS[self.model]

    def net(self, pin):
        return {"D": self.drain, "G": self.gate, "S": self.source}[pin]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list


def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def _micron(name, text, where):
    value = round(spice_value(text) * 1e6, 6)
    if not tech.on_grid(value):
        raise NetlistError(f"{where}: {name}={text} is not on the 0.005 um grid")
    return value


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.rstrip()
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def _device(words, where, supply, ground):
    if len(words) < 6:
        raise NetlistError(f"{where}: an instance needs four nodes and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in DEVICE_KINDS:
        raise NetlistError(f"{where}: unknown device {model!r} on {name}")
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "ng", "m") or key in values:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        values[key] = text
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: {name} needs w and l")
    w = _micron("w", values["w"], where)
    l = _micron("l", values["l"], where)
    limits = tech.DEVICES[model]
    if not (limits["min_w"] <= w <= limits["max_w"] and limits["min_l"] <= l <= limits["max_l"]):
        raise NetlistError(f"{where}: {name} w={w} l={l} is outside the unit range")
    ng = spice_value(values.get("ng", "1"))
    multiplier = spice_value(values.get("m", "1"))
    if ng != int(ng) or ng < 1:
        raise NetlistError(f"{where}: {name} has ng={values['ng']}")
    if multiplier != 1:
        raise NetlistError(f"{where}: {name} has m={values['m']}, draw repeated instances instead")
    expected = ground if model == "sg13_hv_nmos" else supply
    if bulk != expected:
        raise NetlistError(f"{where}: {name} has its bulk on {bulk}, the layout ties it to {expected}")
    return Device(name, model, drain, gate, source, bulk, w, l, int(ng))


def read_netlist(path, cell="transconductor", supply="VDD", ground="VSS"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist, run make netlist")
    ports, devices, names = None, [], set()
    inside, closed = False, False
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if inside or closed or len(words) < 2 or words[1] != cell:
                raise NetlistError(f"{where}: unexpected subcircuit line {text!r}")
            ports, inside = words[2:], True
        elif key == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside, closed = False, True
        elif key == ".end" and not inside:
            continue
        elif inside and key.startswith("x"):
            device = _device(words, where, supply, ground)
            if device.name in names:
                raise NetlistError(f"{where}: instance {device.name} appears twice")
            names.add(device.name)
            devices.append(device)
        else:
            raise NetlistError(f"{where}: cannot read {text!r}")
    if not closed:
        raise NetlistError(f"{path}: no complete .subckt {cell}")
    if not devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    for port in (supply, ground):
        if port not in ports:
            raise NetlistError(f"{path}: port {port} is missing from .subckt {cell}")
    return Netlist(cell, ports, devices)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The netlist must hold, for every device of sizes.spice, series x parallel
# units named after the device, each of the unit W and L.

SIZES = Path(__file__).with_name("sizes.spice")


def read_sizes(path):
    """Unit W, unit L and unit count of every device, by lowercase name."""
    devices = params.device_sizes(params.read(path), where=str(path))
    if not devices:
        raise SizesError(f"{path}: no device sizes")
    return {name: (width, length, series * parallel)
            for name, (width, length, series, parallel) in devices.items()}


def device_of(instance, names):
    """Device of a unit instance: its name, or its name and unit letters."""
    unit = instance.lower()
    unit = unit[1:] if unit.startswith("x") else unit
    found = [name for name in names
             if unit == name or (unit.startswith(name) and re.fullmatch(r"[a-z]+", unit[len(name):]))]
    if len(found) > 1:
        raise SizesError(f"{instance} could be a unit of {' or '.join(name.upper() for name in found)}")
    return found[0] if found else None


def check_sizes(netlist, sizes, where="the sizes file"):
    """Raise unless the netlist's units are exactly those of the sizes."""
    problems = []
    units = {name: [] for name in sizes}
    for device in netlist.devices:
        name = device_of(device.name, sizes)
        if name is None:
            problems.append(f"{device.name} is a unit of no device")
            continue
        units[name].append(device)
        width, length, _ = sizes[name]
        if abs(device.w - width) > 1e-6 or abs(device.l - length) > 1e-6:
            problems.append(f"{device.name} is {device.w:g} x {device.l:g} um, "
                            f"the unit of {name.upper()} {width:g} x {length:g} um")
    for name, (_, _, count) in sizes.items():
        if len(units[name]) != count:
            problems.append(f"{name.upper()} has {len(units[name])} units, not {count:g}")
    if problems:
        raise SizesError(f"netlist and {where} disagree: " + "; ".join(problems))


# ----------------------------------------------------------------------------
# Plan records
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    unit: str
    name: str
    net: str
    box: kdb.Box


@dataclass
class Placed:
    device: Device
    primitive: object
    trans: kdb.Trans = None
    pins: list = field(default_factory=list)


@dataclass
class Ring:
    kind: str
    rows: list
    x: int = 0
    y: int = 0
    width: int = 0
    height: int = 0
    outline: kdb.Box = None
    channel_bottom: int = 0
    channel_top: int = 0
    tracks: dict = field(default_factory=dict)
    side: kdb.Box = None
    primitive: object = None


@dataclass
class Wire:
    net: str
    layer: str
    box: kdb.Box
    role: str


@dataclass
class Block:
    netlist: Netlist
    rings: list
    units: list
    wires: list
    trunks: dict
    labels: dict
    bbox: kdb.Box

    @property
    def area_um2(self):
        return self.bbox.width() * self.bbox.height() * 1e-6


# ----------------------------------------------------------------------------
# Primitive access
# ----------------------------------------------------------------------------

def dbu(value):
    return int(round(value * 1000))


def um(value):
    return round(value * 0.001, 3)


def dbu_box(box):
    return kdb.Box(dbu(box.left), dbu(box.bottom), dbu(box.right), dbu(box.top))


def metal2_pin(primitive, name, cell_name):
    boxes = [box for layer, box in primitive.pins.get(name, []) if layer == "Metal2"]
    if len(boxes) != 1:
        raise LayoutError(f"{cell_name}: pin {name} needs exactly one Metal2 box, found {len(boxes)}")
    return dbu_box(boxes[0])


def ring_side(primitive, cell_name):
    sides = [dbu_box(box) for layer, box in primitive.pins.get("ring", []) if layer == "Metal1"]
    sides = [box for box in sides if box.height() > box.width()]
    if not sides:
        raise LayoutError(f"{cell_name}: ring has no vertical Metal1 side")
    side = min(sides, key=lambda box: (box.left, box.bottom))
    if side.width() < VIA + 20:
        raise LayoutError(f"{cell_name}: ring side {side.width()} nm is too narrow for Via1")
    return side


def default_unit(layout, device):
    from harlin.unit_mos import unit_mos
    return unit_mos(layout, device.model, device.w, device.l, ng=device.ng)


def default_ring(layout, kind, width, height):
    from harlin.guard_ring import guard_ring
    return guard_ring(layout, kind, width, height)


# ----------------------------------------------------------------------------
# Ordering and rows
# ----------------------------------------------------------------------------

def natural_key(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def order_units(units, centre_nets):
    """Units grouped by gate net, the input groups last."""
    groups = {}
    for unit in sorted(units, key=lambda unit: natural_key(unit.device.name)):
        groups.setdefault(unit.device.gate, []).append(unit)
    ordered = sorted(groups.values(), key=lambda group: natural_key(group[0].device.name))
    ordered.sort(key=lambda group: group[0].device.gate in centre_nets)
    return [unit for group in ordered for unit in group]


def unit_size(unit):
    box = dbu_box(unit.primitive.bbox)
    return box.width(), box.height()


def pack_rows(units, row_width):
    rows, row, used = [], [], 0
    for unit in units:
        width = unit_size(unit)[0]
        extra = width + (UNIT_GAP if row else 0)
        if row and used + extra > row_width:
            rows.append(row)
            row, used = [], 0
            extra = width
        row.append(unit)
        used += extra
    if row:
        rows.append(row)
    return rows


def row_width_of(row):
    return sum(unit_size(unit)[0] for unit in row) + UNIT_GAP * (len(row) - 1)


def row_height_of(row):
    return max(unit_size(unit)[1] for unit in row)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def place_row(row, x, edge, faces_up):
    """Units abut left to right with their pin edge on y = edge."""
    for unit in row:
        width, height = unit_size(unit)
        if faces_up:
            unit.trans = kdb.Trans(x, edge - height)
        else:
            unit.trans = kdb.Trans(kdb.Trans.M0, x, edge + height)
        unit.pins = []
        for name in PIN_NAMES:
            box = unit.trans * metal2_pin(unit.primitive, name, unit.primitive.cell.name)
            touching = box.top == edge if faces_up else box.bottom == edge
            if not touching:
                raise LayoutError(f"{unit.device.name}: pin {name} does not reach the cell edge")
            unit.pins.append(Pin(unit.device.name, name, unit.device.net(name), box))
        x += width + UNIT_GAP


def channel_nets(ring, supply_net):
    nets = [supply_net]
    for row in ring.rows:
        for unit in sorted(row, key=lambda unit: unit.trans.disp.x):
            for pin in sorted(unit.pins, key=lambda pin: pin.box.left):
                if pin.net not in nets:
                    nets.append(pin.net)
    return nets


def place_ring(ring, y, supply_net):
    """Rows and channel of one ring from its inner bottom y."""
    lower = ring.rows[0]
    upper = ring.rows[1] if len(ring.rows) > 1 else None
    ring.y = y
    x = ring.x + SIDE_MARGIN
    bottom = y + row_height_of(lower)
    place_row(lower, x, bottom, True)

    # the upper row is placed once to learn its nets, then again above the
    # channel once the track count is known
    if upper is not None:
        place_row(upper, x, bottom, False)
    nets = channel_nets(ring, supply_net)
    first = bottom + TRACK_FIRST
    ring.tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}
    last = first + (len(nets) - 1) * TRACK_PITCH
    top = last + (TRACK_LAST if upper is not None else TRACK_OPEN)
    if upper is not None:
        place_row(upper, x, top, False)
        ring.height = top + row_height_of(upper) - y
    else:
        ring.height = top - y
    ring.channel_bottom, ring.channel_top = bottom, top


def build_rings(units, kind, row_width, centre_nets):
    ordered = order_units([unit for unit in units if unit.device.kind == kind], centre_nets)
    if not ordered:
        return []
    rows = pack_rows(ordered, row_width)
    for row in rows:
        if row_height_of(row) > LATCHUP_ROW:
            raise LayoutError(f"row of {row[0].device.name} is too tall for LU.b")
    return [Ring(kind, rows[index:index + 2]) for index in range(0, len(rows), 2)]


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def centred(x, y, size):
    return kdb.Box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def check_columns(row):
    """Stubs of one row need their own columns, at least Mn.b apart."""
    pins = sorted((pin for unit in row for pin in unit.pins), key=lambda pin: pin.box.center().x)
    for left, right in zip(pins, pins[1:]):
        if right.box.center().x - left.box.center().x < WIRE + METAL_SPACE:
            raise LayoutError(f"stubs of {left.unit}.{left.name} and {right.unit}.{right.name} "
                              f"share a column")


def route_channel(ring, wires):
    """Stubs and vias from every pin of the ring to its net's track."""
    reach = {}
    for row_index, row in enumerate(ring.rows):
        check_columns(row)
        for unit in row:
            for pin in unit.pins:
                x = pin.box.center().x
                y = ring.tracks[pin.net]
                reach.setdefault(pin.net, []).append(x)
                wires.append(Wire(pin.net, "Via2" if row_index == 0 else "Via3", centred(x, y, VIA), "stub"))
                if row_index == 0:
                    wires.append(Wire(pin.net, "Metal2",
                                      kdb.Box(x - HALF, pin.box.bottom, x + HALF, y + HALF), "stub"))
                    continue
                edge = pin.box.bottom
                via_y = edge - BAND_VIA
                wires.append(Wire(pin.net, "Metal2",
                                  kdb.Box(x - HALF, edge - BAND_METAL2, x + HALF,
                                          edge + min(pin.box.height(), WIRE)), "drop"))
                wires.append(Wire(pin.net, "Via2", centred(x, via_y, VIA), "drop"))
                wires.append(Wire(pin.net, "Metal3",
                                  kdb.Box(x - HALF, via_y - PAD_LENGTH // 2, x + HALF,
                                          via_y + PAD_LENGTH // 2), "drop"))
                wires.append(Wire(pin.net, "Via3", centred(x, via_y, VIA), "drop"))
                wires.append(Wire(pin.net, "Metal4",
                                  kdb.Box(x - HALF, y - HALF, x + HALF, via_y + HALF), "stub"))
    return reach


def route(rings, supply, ground, trunk_right):
    wires = []
    reaches = [route_channel(ring, wires) for ring in rings]

    # ring ties on the left side of each ring
    for ring, reach in zip(rings, reaches):
        net = supply if ring.kind == "pmos" else ground
        x, y = ring.side.center().x, ring.tracks[net]
        reach.setdefault(net, []).append(x)
        wires.append(Wire(net, "Via1", centred(x, y, VIA), "tie"))
        wires.append(Wire(net, "Metal2", kdb.Box(x - HALF, y - PAD_LENGTH // 2,
                                                  x + HALF, y + PAD_LENGTH // 2), "tie"))
        wires.append(Wire(net, "Via2", centred(x, y, VIA), "tie"))

    # trunks for nets in more than one channel
    shared = shared_nets(rings)
    trunks = {net: trunk_right - HALF - index * TRUNK_PITCH for index, net in enumerate(shared)}
    for net, x in trunks.items():
        ys = [ring.tracks[net] for ring in rings if net in ring.tracks]
        wires.append(Wire(net, "Metal4", kdb.Box(x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF), "trunk"))
        for y in ys:
            wires.append(Wire(net, "Via3", centred(x, y, VIA), "trunk"))
    for ring, reach in zip(rings, reaches):
        for net in reach:
            if net in trunks:
                reach[net].append(trunks[net])

    # one Metal3 track per net and channel
    for ring, reach in zip(rings, reaches):
        for net, xs in reach.items():
            y = ring.tracks[net]
            left, right = min(xs) - HALF, max(xs) + HALF
            right = max(right, left + TRACK_MIN)
            wires.append(Wire(net, "Metal3", kdb.Box(left, y - HALF, right, y + HALF), "track"))
    return wires, trunks


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def plan_block(units, ring_outline, row_width, supply="VDD", ground="VSS",
               centre_nets=("INP", "INN")):
    """Rings stacked bottom to top, nmos first, each row placed and tracked."""
    rings = (build_rings(units, "nmos", row_width, centre_nets)
             + build_rings(units, "pmos", row_width, centre_nets))
    widths = {}
    for ring in rings:
        width = max(row_width_of(row) for row in ring.rows) + 2 * SIDE_MARGIN
        widths[ring.kind] = max(widths.get(ring.kind, 0), width)

    # rings of one kind share a width so that their outlines line up
    y = 0
    for ring in rings:
        supply_net = supply if ring.kind == "pmos" else ground
        ring.width = widths[ring.kind]
        place_ring(ring, 0, supply_net)
        outline = ring_outline(ring.kind, ring.width, ring.height)
        place_ring(ring, y - outline.bottom, supply_net)
        ring.outline = outline.moved(kdb.Vector(ring.x, ring.y))
        y = ring.outline.top + RING_GAP
    return rings


def shared_nets(rings):
    counts = {}
    for ring in rings:
        for net in ring.tracks:
            counts[net] = counts.get(net, 0) + 1
    return sorted((net for net, count in counts.items() if count > 1), key=natural_key)


def check_ports(netlist, rings, supply, ground):
    nets = {pin.net for ring in rings for row in ring.rows for unit in row for pin in unit.pins}
    for port in netlist.ports:
        if port not in nets and port not in (supply, ground):
            raise LayoutError(f"port {port} reaches no device pin")


def build(netlist, layout, make_unit=default_unit, make_ring=default_ring, row_width=None,
          supply="VDD", ground="VSS"):
    """Draw the block into layout, return its plan and top cell."""
    cells = {}
    units = []
    for device in netlist.devices:
        key = (device.model, device.w, device.l, device.ng)
        if key not in cells:
            cells[key] = make_unit(layout, device)
        units.append(Placed(device, cells[key]))

    # trial rings go to a scratch layout, so that no unused cell is written
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    outlines = {}

    def ring_outline(kind, width, height):
        key = (kind, width, height)
        if key not in outlines:
            outlines[key] = dbu_box(make_ring(scratch, RING_KINDS[kind], um(width), um(height)).bbox)
        return outlines[key]

    # row width for the least area
    if row_width is None:
        widest = max(unit_size(unit)[0] for unit in units)
        total = sum(unit_size(unit)[0] for unit in units) + UNIT_GAP * len(units)
        candidates = range(widest, total + 5000, 5000)
    else:
        candidates = [dbu(row_width)]
    best = None
    for candidate in candidates:
        rings = plan_block(units, ring_outline, candidate, supply, ground)
        box = kdb.Box()
        for ring in rings:
            box += ring.outline
        area = (box.width() + SPINE_GAP + len(shared_nets(rings)) * TRUNK_PITCH) * box.height()
        if best is None or area < best[0]:
            best = (area, candidate)
    rings = plan_block(units, ring_outline, best[1], supply, ground)
    check_ports(netlist, rings, supply, ground)

    # rings, routing and drawing
    for ring in rings:
        ring.primitive = make_ring(layout, RING_KINDS[ring.kind], um(ring.width), um(ring.height))
        if dbu_box(ring.primitive.bbox).moved(kdb.Vector(ring.x, ring.y)) != ring.outline:
            raise LayoutError(f"ring {ring.primitive.cell.name} differs from its trial outline")
        ring.side = kdb.Trans(ring.x, ring.y) * ring_side(ring.primitive, ring.primitive.cell.name)
    spine_right = min(ring.outline.left for ring in rings) - SPINE_GAP
    wires, trunks = route(rings, supply, ground, spine_right)
    top = draw(layout, netlist.name, rings, wires)
    labels = label_ports(layout, top, netlist, wires)
    units = [unit for ring in rings for row in ring.rows for unit in row]
    return Block(netlist, rings, units, wires, trunks, labels, top.bbox()), top


def draw(layout, name, rings, wires):
    if layout.has_cell(name):
        raise LayoutError(f"cell {name} already exists")
    top = layout.create_cell(name)
    for ring in rings:
        top.insert(kdb.CellInstArray(ring.primitive.cell.cell_index(), kdb.Trans(ring.x, ring.y)))
        for row in ring.rows:
            for unit in row:
                top.insert(kdb.CellInstArray(unit.primitive.cell.cell_index(), unit.trans))
    for wire in wires:
        top.shapes(tech.layer(layout, wire.layer)).insert(wire.box)
    return top


def label_ports(layout, top, netlist, wires):
    """One text and pin shape per port on a Metal3 track of its net."""
    labels = {}
    for port in netlist.ports:
        tracks = [wire for wire in wires if wire.net == port and wire.role == "track"]
        if not tracks:
            raise LayoutError(f"port {port} has no track to carry its label")
        track = min(tracks, key=lambda wire: (wire.box.bottom, wire.box.left))
        centre = track.box.center()
        top.shapes(tech.layer(layout, "Metal3.pin")).insert(track.box)
        top.shapes(tech.layer(layout, "Metal3.text")).insert(kdb.Text(port, kdb.Trans(centre.x, centre.y)))
        labels[port] = ("Metal3", track.box)
    return labels


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the transconductor block.")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    parser.add_argument("--row-width", type=float, help="row width in um (default: least area)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file (default: sizes.spice beside this script)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        netlist = read_netlist(args.netlist)
        check_sizes(netlist, read_sizes(args.sizes), args.sizes)
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        block, top = build(netlist, layout, row_width=args.row_width)
    except (NetlistError, SizesError, params.ParamError, LayoutError) as error:
        print(f"layout.py: {error}", file=sys.stderr)
        return 1
    write_gds(layout, args.gds)
    box = top.dbbox()
    print(f"{netlist.name}: {len(block.units)} units in {len(block.rings)} rings, "
          f"{box.width():.2f} x {box.height():.2f} um = {block.area_um2:.0f} um2, "
          f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
