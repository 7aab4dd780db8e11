# ----------------------------------------------------------------------------
# netlist.py    schematic instances grouped into array devices
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from harlin import tech
from harlin.peer import parse_value

# XM5A is unit A of device M5, XMC5 the only unit of MC5
INSTANCE = re.compile(r"^X(M[A-Z]*\d+)([A-Z]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int
    line: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def value(text):
    try:
        return parse_value(text)
    except ValueError:
        raise NetlistError(f"cannot read the number {text!r}") from None


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"an instance needs four nodes and a model: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in tech.DEVICES:
        raise NetlistError(f"unknown device {model!r} on {name}")
    match = INSTANCE.match(name)
    if not match:
        raise NetlistError(f"instance name {name!r} does not name a device and unit")
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or key.lower() not in ("w", "l", "ng", "m") or key.lower() in values:
            raise NetlistError(f"cannot read the parameter {word!r} of {name}")
        values[key.lower()] = text
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{name} needs w and l")
    if value(values.get("m", "1")) != 1:
        raise NetlistError(f"{name} has m={values['m']}, which the array does not draw")
    fingers = value(values.get("ng", "1"))
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{name} has ng={values['ng']}")
    w = round(value(values["w"]) * 1e6, 6)
    l = round(value(values["l"]) * 1e6, 6)
    return Instance(name.upper(), match.group(1).upper(), drain, gate, source, bulk, model,
                    w, l, int(fingers), line.strip())


def read_subcircuit(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    ports, instances, inside, closed = None, [], False, False
    for line in _lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) >= 2 and words[1] == cell and not closed:
            ports, inside = tuple(words[2:]), True
        elif key == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            if not key.startswith("x"):
                raise NetlistError(f"{path}: cannot read {line!r}")
            instances.append(_instance(line))
    if not closed:
        raise NetlistError(f"{path}: no complete .subckt {cell}")
    names = [instance.name for instance in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f"{path}: instance {', '.join(twice)} appears twice")
    return Subcircuit(cell, ports, tuple(instances))


# ----------------------------------------------------------------------------
# Devices of series and parallel units
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """A device drawn as series stages of parallel units of one size."""
    name: str
    model: str
    w: float
    l: float
    ng: int
    series: int
    parallel: int
    drain: str
    gate: str
    source: str
    bulk: str


def stage_net(device, stage):
    return f"{device}_{stage}"


def stack_of(instances, device):
    """The stack that the units of device form in the schematic.

    Stage k runs from net DEVICE_(k-1) to DEVICE_k, the first from the
    device's source and the last to its drain, and every stage holds the
    same number of units. Anything else raises, naming the unit.
    """
    units = [instance for instance in instances if instance.device == device]
    if not units:
        raise NetlistError(f"the schematic has no unit of {device}")
    first = units[0]
    for unit in units:
        for field in ("model", "w", "l", "ng", "gate", "bulk"):
            if getattr(unit, field) != getattr(first, field):
                raise NetlistError(f"{unit.name}: {field} {getattr(unit, field)} differs from "
                                   f"{getattr(first, field)} of {first.name}")

    inner = {stage_net(device, stage) for stage in range(1, len(units))}
    sources = [unit for unit in units if unit.source not in inner]
    drains = [unit for unit in units if unit.drain not in inner]
    if not sources or not drains:
        raise NetlistError(f"{device}: no unit on the device's source or drain")
    source, drain = sources[0].source, drains[0].drain
    parallel = len(sources)
    if len(units) % parallel:
        raise NetlistError(f"{device}: {len(units)} units do not make stages of {parallel}")
    series = len(units) // parallel

    expected = {}
    for stage in range(1, series + 1):
        low = source if stage == 1 else stage_net(device, stage - 1)
        high = drain if stage == series else stage_net(device, stage)
        expected[low, high] = 0
    for unit in units:
        key = (unit.source, unit.drain)
        if key not in expected:
            raise NetlistError(f"{unit.name}: source {unit.source} and drain {unit.drain} are no "
                               f"stage of {device} ({series} stages of {parallel})")
        expected[key] += 1
    uneven = [f"{low} to {high}: {count}" for (low, high), count in expected.items() if count != parallel]
    if uneven:
        raise NetlistError(f"{device}: stages hold unequal units ({', '.join(uneven)}), expected {parallel}")
    return Stack(device, first.model, first.w, first.l, first.ng, series, parallel,
                 drain, first.gate, source, first.bulk)


def group(subcircuit, devices):
    """Stacks of the named devices, their instances and the nets they share
    with the rest of the subcircuit (the ports of a cell that holds them)."""
    wanted = {device.upper() for device in devices}
    known = {instance.device for instance in subcircuit.instances}
    missing = sorted(wanted - known)
    if missing:
        raise NetlistError(f"{subcircuit.name} has no device {', '.join(missing)}")
    stacks = [stack_of(subcircuit.instances, device) for device in devices]
    inside = [instance for instance in subcircuit.instances if instance.device in wanted]
    outside = [instance for instance in subcircuit.instances if instance.device not in wanted]

    def nets(instances):
        return {net for instance in instances
                for net in (instance.drain, instance.gate, instance.source, instance.bulk)}

    used = nets(inside)
    ports = [net for net in subcircuit.ports if net in used]
    ports += sorted((used & nets(outside)) - set(ports))
    return stacks, inside, ports


def spice_text(name, ports, instances, source):
    """A subcircuit of the group's instances, copied from the schematic."""
    lines = [f"* {name}: instances of {source}, copied by cells/primitives/layouts.py",
             f".subckt {name} {' '.join(ports)}"]
    lines += [instance.line for instance in instances]
    lines += [".ends", ""]
    return "\n".join(lines)
