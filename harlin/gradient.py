# ----------------------------------------------------------------------------
# gradient.py    linear-gradient offset of matched groups in a GDS
# ----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from harlin import netlist, tech

# A gradient of 1 mV/mm is 1 uV per um of position.
GRADIENT_UV_PER_UM = 1.0

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class GradientError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """One extracted transistor: its gate region and terminal nets."""
    model: str
    x: float
    y: float
    area: float
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Placed:
    """A unit of the netlist at the gate centroid the layout gives it."""
    unit: str
    device: str
    model: str
    stage: int
    x: float
    y: float
    area: float


@dataclass(frozen=True)
class Drawn:
    name: str
    units: dict
    centre: tuple


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
LABELS     = {"Metal1": "Metal1.text", "Metal2": "Metal2.text",
              "Metal3": "Metal3.text", "Metal4": "Metal4.text"}


def _read(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise GradientError(f"layout missing: {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GradientError(f"{gds}: cannot read the layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GradientError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def _centroid(polygon):
    """Area and centroid of a polygon without holes, in database units."""
    points = list(polygon.each_point_hull())
    twice, cx, cy = 0.0, 0.0, 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        twice += cross
        cx += (first.x + second.x) * cross
        cy += (first.y + second.y) * cross
    return abs(twice) / 2, cx / (3 * twice), cy / (3 * twice)


def _region_centroid(region, dbu):
    area, sx, sy = 0.0, 0.0, 0.0
    for polygon in region.each():
        if polygon.holes():
            raise GradientError(f"gate region at {_where(polygon.bbox().center(), dbu)} has a hole")
        part, x, y = _centroid(polygon)
        area += part
        sx += part * x
        sy += part * y
    return area, sx / area, sy / area


def _where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def extract(gds):
    """Transistors of a GDS with their gate centroids and nets, and the
    gate regions that belong to none of them."""
    layout, top = _read(gds)
    top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return l2n.make_layer(tech.layer(layout, name), name)

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    psd, thick = drawn("pSD"), drawn("ThickGateOx")
    conductors = [drawn(name) for name in CONDUCTORS]
    texts = {metal: l2n.make_text_layer(tech.layer(layout, text), text) for metal, text in LABELS.items()}

    # gates and diffusion
    gate = activ & poly
    diffusion = activ - poly
    pgate, ngate = gate & psd, gate - psd
    pdiff, ndiff = diffusion & psd, diffusion - psd
    for region, name in ((pgate, "pgate"), (ngate, "ngate"), (pdiff, "pdiff"), (ndiff, "ndiff")):
        l2n.register(region, name)

    thin = gate - thick
    if not thin.is_empty():
        raise GradientError(f"{Path(gds).name}: unknown device, gate at "
                            f"{_where(thin.bbox().center(), layout.dbu)} has no ThickGateOx")

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("sg13_hv_nmos"),
                        {"SD": ndiff, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("sg13_hv_pmos"),
                        {"SD": pdiff, "G": pgate, "P": poly})

    # connectivity
    for layer in [poly, cont, pdiff, ndiff] + conductors:
        l2n.connect(layer)
    for low, high in [(poly, cont), (pdiff, cont), (ndiff, cont), (cont, conductors[0])]:
        l2n.connect(low, high)
    for low, high in zip(conductors, conductors[1:]):
        l2n.connect(low, high)
    for metal, text in texts.items():
        l2n.connect(conductors[CONDUCTORS.index(metal)], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    gates, claimed = [], kdb.Region()
    for device in circuit.each_device():
        shapes = l2n.shapes_of_terminal(device.terminal_ref(1))
        region = kdb.Region()
        for part in shapes.values():
            region += part
        region = region & gate
        claimed += region
        area, x, y = _region_centroid(region, layout.dbu)
        names = [device.net_for_terminal(terminal).expanded_name() for terminal in range(3)]
        gates.append(Gate(device.device_class().name, x * layout.dbu, y * layout.dbu,
                          area * layout.dbu ** 2, *names))

    unclaimed = [_where(polygon.bbox().center(), layout.dbu)
                 for polygon in (gate - claimed).each()]
    box = top.dbbox()
    return gates, unclaimed, (box.center().x, box.center().y), top.name


# ----------------------------------------------------------------------------
# Naming
# ----------------------------------------------------------------------------
# The units are named by comparing the extracted connectivity with the
# netlist, device parameters aside, so that each gate region is named by the
# nets it joins and not by where the generator meant to put it. Parallel units
# of one stage share every net, so any of them may take a given region.

def _stage_of(subcircuit):
    stages = {}
    for device in sorted({instance.device for instance in subcircuit.instances}):
        try:
            stack = netlist.stack_of(subcircuit.instances, device)
        except netlist.NetlistError as error:
            raise GradientError(str(error)) from None
        first = {stack.source: 1}
        first.update({netlist.stage_net(device, stage): stage + 1 for stage in range(1, stack.series)})
        for instance in subcircuit.instances:
            if instance.device == device:
                stages[instance.name] = first[instance.source]
    return stages


def _empty_netlist(name):
    """A netlist of one circuit with a three-terminal class per model."""
    empty = kdb.Netlist()
    circuit = kdb.Circuit()
    circuit.name = name
    empty.add(circuit)
    classes = {}
    for model in MODELS:
        device_class = kdb.DeviceClassMOS3Transistor()
        device_class.name = model
        device_class.equal_parameters = (
            kdb.EqualDeviceParameters.ignore(kdb.DeviceClassMOS3Transistor.PARAM_W)
            + kdb.EqualDeviceParameters.ignore(kdb.DeviceClassMOS3Transistor.PARAM_L))
        empty.add(device_class)
        classes[model] = device_class
    return empty, circuit, classes


def _schematic(subcircuit, name):
    schematic, circuit, classes = _empty_netlist(name)
    nets = {}

    def net(label):
        if label not in nets:
            nets[label] = circuit.create_net(label)
        return nets[label]

    owner = {}
    for instance in subcircuit.instances:
        for finger in range(instance.ng):
            device = circuit.create_device(classes[instance.model], f"{instance.name}.{finger}")
            device.set_parameter("W", instance.w / instance.ng)
            device.set_parameter("L", instance.l)
            for terminal, label in (("D", instance.drain), ("G", instance.gate), ("S", instance.source)):
                device.connect_terminal(terminal, net(label))
            owner[device.id()] = instance.name
    return schematic, circuit, owner


def _layout_netlist(gates, name):
    extracted, circuit, classes = _empty_netlist(name)
    nets = {}
    index = {}
    for number, gate in enumerate(gates):
        if gate.drain == gate.gate == gate.source:
            continue
        device = circuit.create_device(classes[gate.model], f"G{number}")
        for terminal, label in (("D", gate.drain), ("G", gate.gate), ("S", gate.source)):
            if label not in nets:
                nets[label] = circuit.create_net(label)
            device.connect_terminal(terminal, nets[label])
        index[device.id()] = number
    return extracted, circuit, index


def name_units(gates, unclaimed, subcircuit, cell):
    """Each netlist unit with the gate centroid of its region in the layout.

    A transistor whose drain, gate and source are one net is a dummy and is
    left out, as LVS leaves it out.
    """
    if unclaimed:
        raise GradientError(f"{cell}: gate region at {unclaimed[0]} is claimed by no transistor")
    if not subcircuit.instances:
        raise GradientError(f"{cell}: the netlist has no unit")
    stages = _stage_of(subcircuit)

    extracted, layout_circuit, index = _layout_netlist(gates, cell)
    schematic, schematic_circuit, owner = _schematic(subcircuit, cell)

    comparer = kdb.NetlistComparer()
    for port in subcircuit.ports:
        ours = layout_circuit.net_by_name(port)
        theirs = schematic_circuit.net_by_name(port)
        if theirs is None:
            continue
        if ours is None:
            raise GradientError(f"{cell}: port {port} has no label on a net of the layout")
        comparer.same_nets(layout_circuit, schematic_circuit, ours, theirs)
    cross = kdb.NetlistCrossReference()
    matched = comparer.compare(extracted, schematic, cross)

    pairs = list(cross.each_circuit_pair())
    if len(pairs) != 1:
        raise GradientError(f"{cell}: the layout and netlist circuits could not be paired")
    fingers = {}
    strays = []
    missing = []
    for pair in cross.each_device_pair(pairs[0]):
        ours, theirs = pair.first(), pair.second()
        if ours is None:
            missing.append(owner[theirs.id()])
            continue
        gate = gates[index[ours.id()]]
        if theirs is None:
            strays.append(f"({gate.x:.3f}, {gate.y:.3f}) um")
            continue
        fingers.setdefault(owner[theirs.id()], []).append(gate)
    if strays:
        raise GradientError(f"{cell}: gate region at {strays[0]} is claimed by no device of the netlist")
    if missing:
        raise GradientError(f"{cell}: unit {missing[0]} has no gate region in the layout")
    if not matched:
        raise GradientError(f"{cell}: the layout's connectivity does not match the netlist")

    placed = {}
    for instance in subcircuit.instances:
        regions = fingers[instance.name]
        area = math.fsum(region.area for region in regions)
        x = math.fsum(region.area * region.x for region in regions) / area
        y = math.fsum(region.area * region.y for region in regions) / area
        placed[instance.name] = Placed(instance.name, instance.device, instance.model,
                                       stages[instance.name], x, y, area)
    return placed


def drawn_units(gds, netlist_path, cell=None):
    gates, unclaimed, centre, top = extract(gds)
    cell = cell or top
    try:
        subcircuit = netlist.read_subcircuit(netlist_path, cell)
    except netlist.NetlistError as error:
        raise GradientError(str(error)) from None
    return Drawn(top, name_units(gates, unclaimed, subcircuit, top), centre)


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

HEADER = re.compile(r"^# written by .*, corner (\w+), (-?\d+(?:\.\d+)?) C$")
COLUMNS = ["device", "unit", "model", "w_um", "l_um", "sensitivity"]


def read_sensitivities(path):
    """Offset sensitivity of every unit to its own gate shift, with the
    corner and temperature of the run that wrote them."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"sensitivity file missing: {path}")
    lines = path.read_text().splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise GradientError(f"{path}: first line does not name the corner and temperature")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0][:len(COLUMNS)] != COLUMNS:
        raise GradientError(f"{path}: columns are not {','.join(COLUMNS)}")
    values = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(rows[0]):
            raise GradientError(f"{path} line {number}: {len(row)} fields, expected {len(rows[0])}")
        unit, text = row[1], row[5]
        try:
            value = float(text)
        except ValueError:
            raise GradientError(f"{path} line {number}: sensitivity {text!r} of {unit} is no number") from None
        if not math.isfinite(value):
            raise GradientError(f"{path} line {number}: sensitivity of {unit} is {text}")
        if unit in values:
            raise GradientError(f"{path} line {number}: unit {unit} given twice")
        values[unit] = value
    if not values:
        raise GradientError(f"{path}: no unit")
    return header.group(1), float(header.group(2)), values


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def _members(drawn, devices, group):
    if not devices:
        raise GradientError(f"empty group {group}: it names no device")
    known = {unit.device for unit in drawn.units.values()}
    unknown = [device for device in devices if device not in known]
    if unknown:
        raise GradientError(f"group {group}: unknown device {unknown[0]} in {drawn.name}")
    return [unit for unit in drawn.units.values() if unit.device in devices]


def _sensitivity(sensitivities, unit):
    if unit.unit not in sensitivities:
        raise GradientError(f"unit {unit.unit} of {unit.device} has no sensitivity")
    return sensitivities[unit.unit]


def _stage_distance(members):
    """Largest distance between the centroids of one stage of two devices
    with equal stage counts, with the devices and the stage."""
    centres = {}
    for unit in members:
        centres.setdefault((unit.device, unit.stage), []).append(unit)
    series = {}
    for device, stage in centres:
        series[device] = max(series.get(device, 0), stage)

    def centroid(units):
        area = math.fsum(unit.area for unit in units)
        return (math.fsum(unit.area * unit.x for unit in units) / area,
                math.fsum(unit.area * unit.y for unit in units) / area)

    largest = None
    devices = sorted(series)
    for number, first in enumerate(devices):
        for second in devices[number + 1:]:
            if series[first] != series[second]:
                continue
            for stage in range(1, series[first] + 1):
                (x1, y1), (x2, y2) = centroid(centres[first, stage]), centroid(centres[second, stage])
                distance = math.hypot(x1 - x2, y1 - y2)
                if largest is None or distance > largest[0]:
                    largest = (distance, first, second, stage)
    return largest


def group_sum(drawn, devices, sensitivities, group, gradient=GRADIENT_UV_PER_UM):
    """Sum of S_i (r_i - R) in uV along x and y, R the group's gate-area
    centroid, with the net sensitivity and the largest stage distance."""
    members = _members(drawn, devices, group)
    area = math.fsum(unit.area for unit in members)
    cx = math.fsum(unit.area * unit.x for unit in members) / area
    cy = math.fsum(unit.area * unit.y for unit in members) / area
    weights = [_sensitivity(sensitivities, unit) for unit in members]
    return {
        "group":    group,
        "units":    len(members),
        "x_uv":     gradient * math.fsum(s * (unit.x - cx) for s, unit in zip(weights, members)),
        "y_uv":     gradient * math.fsum(s * (unit.y - cy) for s, unit in zip(weights, members)),
        "net":      math.fsum(weights),
        "distance": _stage_distance(members),
    }


def worst_group(sums):
    """The group with the largest figure in x or y."""
    if not sums:
        raise GradientError("no group to judge")
    return max(sums, key=lambda figure: max(abs(figure["x_uv"]), abs(figure["y_uv"])))


def block_sum(drawn, sensitivities, gradient=GRADIENT_UV_PER_UM):
    """NMOS and PMOS sums about the layout's centre, each in its worst
    direction, and the offset of both taken as independent gradients."""
    cx, cy = drawn.centre
    totals = {}
    for model in MODELS:
        units = [unit for unit in drawn.units.values() if unit.model == model]
        weights = [_sensitivity(sensitivities, unit) for unit in units]
        x = gradient * math.fsum(s * (unit.x - cx) for s, unit in zip(weights, units))
        y = gradient * math.fsum(s * (unit.y - cy) for s, unit in zip(weights, units))
        totals[model] = {"x_uv": x, "y_uv": y, "worst_uv": math.hypot(x, y), "units": len(units)}
    totals["vos_uv"] = math.fsum(totals[model]["worst_uv"] for model in MODELS)
    return totals


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def group_lines(sums):
    lines = [f"{'group':<14} {'units':>5} {'x uV':>9} {'y uV':>9} {'sum S':>9}  largest stage distance"]
    for figure in sums:
        distance = figure["distance"]
        where = ("none (no devices of equal stages)" if distance is None else
                 f"{distance[0]:.2f} um ({distance[1]}/{distance[2]} stage {distance[3]})")
        lines.append(f"{figure['group']:<14} {figure['units']:>5} {figure['x_uv']:>9.3f} "
                     f"{figure['y_uv']:>9.3f} {figure['net']:>9.4f}  {where}")
    worst = worst_group(sums)
    lines.append(f"worst group    {worst['group']}, "
                 f"{max(abs(worst['x_uv']), abs(worst['y_uv'])):.3f} uV")
    return lines


def block_lines(totals):
    lines = []
    for model, label in zip(MODELS, ("NMOS", "PMOS")):
        total = totals[model]
        lines.append(f"{label} total     {total['units']:>5} {total['x_uv']:>9.3f} {total['y_uv']:>9.3f}"
                     f"  worst direction {total['worst_uv']:.3f} uV")
    lines.append(f"block vos      {totals['vos_uv']:.3f} uV at 1 mV/mm, NMOS and PMOS "
                 f"gradients independent")
    return lines
