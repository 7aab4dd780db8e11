# ----------------------------------------------------------------------------
# peer.py    kit LVS extraction and device comparison for peer tests
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
LVS_TIMEOUT = 180          # seconds, wall-clock guard of one extraction

DEVICE_KEYS = ("W", "L", "AS", "AD", "PS", "PD")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

ESCAPE = re.compile(r"\\(.)")
UNNAMED = "?"

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class PeerError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------

def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PeerError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise PeerError(f"kit file missing: $PDK_ROOT/{KIT}/{'/'.join(parts)}")
    return path


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    if not python or not Path(python).exists():
        raise PeerError("PYTHON_EXE is not set or does not exist")
    return python


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(gds, top, run_dir, timeout=LVS_TIMEOUT):
    """Extract GDS with the kit LVS deck and return the netlist text."""
    gds = Path(gds)
    run_dir = Path(run_dir)
    if not gds.is_file():
        raise PeerError(f"layout missing: {gds}")
    deck = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [
        kit_python(), str(deck),
        f"--layout={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
        "--net_only", "--run_mode=deep",
    ]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run_dir / "extract.log"
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise PeerError(f"extraction of {top} timed out after {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PeerError(f"extraction of {top} failed with code {result.returncode}, see {log}")

    # The deck names the netlist after the layout file, the kit notes after
    # the top cell, so both are tried.
    for candidate in (run_dir / f"{gds.stem}_extracted.cir", run_dir / f"{top}_extracted.cir"):
        if candidate.is_file():
            return candidate.read_text()
    raise PeerError(f"no extracted netlist for {top} in {run_dir}")


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------

def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"bad number {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class _Placement:
    line: str
    name: str
    child: str
    nets: list
    copies: int


@dataclass
class _Mos:
    name: str
    nets: tuple             # drain, gate, source, bulk
    values: tuple           # model, W, L, AS, AD, PS, PD


@dataclass
class _Circuit:
    pins: list
    devices: list = field(default_factory=list)
    placements: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    """A MOS device of a flattened netlist, on named nets."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    area_source: float
    area_drain: float
    perimeter_source: float
    perimeter_drain: float


def parse_devices(text):
    """MOS devices of an extracted netlist as (model, W, L, AS, AD, PS, PD).

    The netlist is flattened from its top circuit, so a device counts once
    for every placement of the subcircuit that holds it.
    """
    circuits, top = _read_netlist(text)
    return list(_flatten(circuits, top, {}))


def parse_netlist(text):
    """MOS devices of an extracted netlist, flattened, as Device records.

    A net takes its name in the circuit where it is made, which for a net
    that reaches the top is the top circuit, and a net made inside a placed
    circuit is prefixed with the placement's path. A net that is nameless
    where it is made (KLayout writes $N) becomes ?PATH$N.
    """
    circuits, top = _read_netlist(text)
    return _flatten_nets(circuits, top, {}, "")


def _read_netlist(text):
    circuits = _read_circuits(_statements(text))
    _check_placements(circuits)
    _check_loops(circuits)
    placed = {placement.child for circuit in circuits.values() for placement in circuit.placements}
    tops = [name for name in circuits if name not in placed]
    if len(tops) != 1:
        raise ValueError(f"extracted netlist has {len(tops)} top circuits "
                         f"({', '.join(tops) or 'none'}), expected exactly one")
    return circuits, tops[0]


def _statements(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError("extracted netlist is empty")

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a statement: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _read_circuits(lines):
    circuits = {}
    current = None
    for line in lines:
        word = line.split()[0].upper()
        if word == ".SUBCKT":
            tokens, _ = _split_parameters(line)
            if len(tokens) < 2:
                raise ValueError(f".SUBCKT without a name: {line!r}")
            name = tokens[1]
            if current is not None:
                raise ValueError(f"nested .SUBCKT {name} inside {current}: {line!r}")
            if name in circuits:
                raise ValueError(f".SUBCKT {name} is defined twice")
            pins = [net_name(token) for token in tokens[2:]]
            twice = sorted({pin for pin in pins if pins.count(pin) > 1})
            if twice:
                raise ValueError(f".SUBCKT {name} lists pin {', '.join(twice)} twice: {line!r}")
            circuits[name] = _Circuit(pins=pins)
            current = name
        elif word == ".ENDS":
            if current is None:
                raise ValueError(f".ENDS without .SUBCKT: {line!r}")
            tokens = line.split()
            if len(tokens) > 1 and tokens[1] != current:
                raise ValueError(f".ENDS {tokens[1]} closes .SUBCKT {current}")
            current = None
        elif word == ".END":
            pass
        elif current is None:
            raise ValueError(f"statement outside a .SUBCKT: {line!r}")
        elif word.startswith("X"):
            circuits[current].placements.append(_parse_placement(line))
        elif word.startswith("M"):
            tokens = line.split()
            values = _parse_mos(line)
            nets = tuple(net_name(token) for token in tokens[1:5])
            circuits[current].devices.append(_Mos(name=tokens[0], nets=nets, values=values))
        else:
            raise ValueError(f"unparsed netlist line: {line!r}")
    if current is not None:
        raise ValueError("extracted netlist ends inside a .SUBCKT")
    if not circuits:
        raise ValueError("extracted netlist has no .SUBCKT")
    return circuits


def _split_parameters(line):
    """Plain tokens of a statement and its trailing KEY=VALUE parameters."""
    tokens = line.split()
    parameters = {}
    while tokens and "=" in tokens[-1]:
        key, value = tokens.pop().split("=", 1)
        if not key or not value:
            raise ValueError(f"garbled parameter {key}={value} in {line!r}")
        parameters[key.upper()] = value
    if tokens and tokens[-1].upper() == "PARAMS:":
        tokens.pop()
    if any("=" in token or token.upper() == "PARAMS:" for token in tokens):
        raise ValueError(f"garbled statement: {line!r}")
    return tokens, parameters


def _parse_placement(line):
    tokens, parameters = _split_parameters(line)
    if len(tokens) < 2:
        raise ValueError(f"subcircuit call names no subcircuit: {line!r}")
    copies = 1
    for key, value in parameters.items():
        if key != "M":
            raise ValueError(f"unsupported parameter {key} on a subcircuit call: {line!r}")
        multiplier = parse_value(value)
        if multiplier < 1 or multiplier != int(multiplier):
            raise ValueError(f"multiplier M={value} is not a whole number of copies: {line!r}")
        copies = int(multiplier)
    return _Placement(line=line, name=tokens[0], child=tokens[-1],
                      nets=[net_name(token) for token in tokens[1:-1]], copies=copies)


def _check_placements(circuits):
    for name, circuit in circuits.items():
        for placement in circuit.placements:
            child = circuits.get(placement.child)
            if child is None:
                raise ValueError(f"subcircuit {placement.child} placed in {name} is not defined: "
                                 f"{placement.line!r}")
            if len(placement.nets) != len(child.pins):
                raise ValueError(f"call of {placement.child} in {name} connects {len(placement.nets)} "
                                 f"nets to {len(child.pins)} pins: {placement.line!r}")


def _check_loops(circuits):
    finished = set()

    def visit(name, path):
        if name in path:
            loop = path[path.index(name):] + [name]
            raise ValueError(f"subcircuits place each other in a loop: {' -> '.join(loop)}")
        if name in finished:
            return
        for placement in circuits[name].placements:
            visit(placement.child, path + [name])
        finished.add(name)

    for name in circuits:
        visit(name, [])


def _flatten(circuits, name, flat):
    if name not in flat:
        circuit = circuits[name]
        devices = [device.values for device in circuit.devices]
        for placement in circuit.placements:
            devices += _flatten(circuits, placement.child, flat) * placement.copies
        flat[name] = devices
    return flat[name]


def _flatten_nets(circuits, name, mapping, path):
    circuit = circuits[name]

    # nets that are no pin of a placed circuit belong to that placement alone
    def net(local):
        if local not in mapping:
            prefix = UNNAMED + path if _nameless(local) else path
            mapping[local] = prefix + local
        return mapping[local]

    devices = []
    for device in circuit.devices:
        drain, gate, source, bulk = (net(local) for local in device.nets)
        model, width, length, area_source, area_drain, perimeter_source, perimeter_drain = device.values
        devices.append(Device(path + device.name, model, drain, gate, source, bulk, width, length,
                              area_source, area_drain, perimeter_source, perimeter_drain))
    for placement in circuit.placements:
        child = circuits[placement.child]
        for copy in range(placement.copies):
            inner = {pin: net(local) for pin, local in zip(child.pins, placement.nets)}
            suffix = f"#{copy + 1}" if placement.copies > 1 else ""
            devices += _flatten_nets(circuits, placement.child, inner,
                                     f"{path}{placement.name}{suffix}/")
    return devices


def net_name(token):
    """A net token of KLayout's SPICE writer without its escapes."""
    name = ESCAPE.sub(r"\1", token)
    if not name:
        raise ValueError(f"empty net name in {token!r}")
    return name


def _nameless(name):
    return name.startswith("$")


def _parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6 or "=" in tokens[5] or any("=" in token for token in tokens[1:5]):
        raise ValueError(f"garbled device line: {line!r}")
    model = tokens[5]
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise ValueError(f"garbled device parameter {token!r} in {line!r}")
        key, value = token.split("=", 1)
        parameters[key.upper()] = value
    missing = [key for key in DEVICE_KEYS if key not in parameters]
    if missing:
        raise ValueError(f"device line lacks {', '.join(missing)}: {line!r}")

    # a multiplier would stand for devices that the list does not hold
    for key in ("M", "NF"):
        if key in parameters and parse_value(parameters[key]) != 1:
            raise ValueError(f"device line has {key}={parameters[key]}, which is not read: {line!r}")
    return (model,) + tuple(parse_value(parameters[key]) for key in DEVICE_KEYS)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _normal(device):
    # Source and drain of a MOS are interchangeable, so the (AS, PS) and
    # (AD, PD) pairs are put in order before comparing.
    model, width, length, area_s, area_d, perimeter_s, perimeter_d = device
    first, second = sorted([(area_s, perimeter_s), (area_d, perimeter_d)])
    return (model, width, length) + first + second


def _same(value, other):
    if isinstance(value, str):
        return value == other
    return abs(value - other) <= 1e-6 * max(abs(value), abs(other)) + 1e-21


def compare_devices(own, peer):
    """Raise PeerError unless both device lists hold identical devices."""
    if not own or not peer:
        raise PeerError(f"no devices to compare (own {len(own)}, peer {len(peer)})")
    if len(own) != len(peer):
        raise PeerError(f"device count differs: own {len(own)}, peer {len(peer)}")
    own_sorted = sorted(_normal(device) for device in own)
    peer_sorted = sorted(_normal(device) for device in peer)
    problems = []
    for mine, theirs in zip(own_sorted, peer_sorted):
        if len(mine) != len(theirs) or not all(_same(a, b) for a, b in zip(mine, theirs)):
            problems.append(f"own {mine} != peer {theirs}")
    if problems:
        raise PeerError("devices differ:\n" + "\n".join(problems))


# ----------------------------------------------------------------------------
# Comparison on nets
# ----------------------------------------------------------------------------

REPORT_LINES = 20          # differences listed before the rest are counted
SUMMED = (0, 2, 3, 4, 5)   # W and the areas and perimeters of merged devices


def _oriented(device):
    """Nets and values with drain and source put in order of net name.

    A device with source and drain on one net has its two (area, perimeter)
    pairs put in order instead, since nothing tells them apart.
    """
    first = (device.drain, device.area_drain, device.perimeter_drain)
    second = (device.source, device.area_source, device.perimeter_source)
    if (first[0], first[1:]) > (second[0], second[1:]):
        first, second = second, first
    nets = (device.model, device.gate, device.bulk, first[0], second[0])
    return nets, [device.w, device.l, first[1], second[1], first[2], second[2]]


def combine(devices):
    """Parallel devices merged as the kit deck merges them in one circuit.

    Devices of one model and L with the same gate and bulk and the same
    pair of source and drain nets become one, with W, AS, AD, PS and PD
    summed. The result is a list of (nets, values, count), nets being
    (model, gate, bulk, net, net) and values [W, L, A, A, P, P] in the
    order of the two nets.
    """
    merged = []
    groups = {}
    for device in devices:
        nets, values = _oriented(device)
        for entry in groups.setdefault(nets, []):
            if _same(entry[1][1], values[1]):
                for index in SUMMED:
                    entry[1][index] += values[index]
                entry[2] += 1
                break
        else:
            entry = [nets, values, 1]
            groups[nets].append(entry)
            merged.append(entry)
    return [(nets, tuple(values), count) for nets, values, count in merged]


def _describe(nets, values):
    model, gate, bulk, first, second = nets
    width, length, area_first, area_second, perimeter_first, perimeter_second = values
    return (f"{model} S/D {first} {second} G {gate} B {bulk} W={width * 1e6:.4g}u L={length * 1e6:.4g}u "
            f"A={area_first * 1e12:.4g}p/{area_second * 1e12:.4g}p "
            f"P={perimeter_first * 1e6:.4g}u/{perimeter_second * 1e6:.4g}u")


def compare_nets(own, peer):
    """Raise PeerError unless both sides hold identical devices on identical nets.

    own and peer are Device lists (parse_netlist). Parallel devices are
    merged on both sides first (combine), source and drain are
    interchangeable, and a device on a nameless net fails, because every
    net of a peer test is labelled. Returns the number of merged devices.
    """
    if not own or not peer:
        raise PeerError(f"no devices to compare (own {len(own)}, peer {len(peer)})")

    problems = []
    own_merged, peer_merged = combine(own), combine(peer)
    own_groups, peer_groups = {}, {}
    for merged, groups in ((own_merged, own_groups), (peer_merged, peer_groups)):
        for nets, values, _ in merged:
            groups.setdefault(nets, []).append(values)
    for nets in sorted(set(own_groups) | set(peer_groups)):
        mine = sorted(own_groups.get(nets, []))
        theirs = sorted(peer_groups.get(nets, []))
        for values in mine[len(theirs):]:
            problems.append(f"own only:  {_describe(nets, values)}")
        for values in theirs[len(mine):]:
            problems.append(f"peer only: {_describe(nets, values)}")
        for values, other in zip(mine, theirs):
            if not all(_same(a, b) for a, b in zip(values, other)):
                problems.append(f"own  {_describe(nets, values)}\n"
                                f"peer {_describe(nets, other)}")
    for side, devices in (("own", own), ("peer", peer)):
        for device in devices:
            nameless = [net for net in (device.drain, device.gate, device.source, device.bulk)
                        if net.startswith(UNNAMED)]
            if nameless:
                problems.append(f"{side} {device.name} is on nameless net {', '.join(nameless)}")

    if problems:
        shown = problems[:REPORT_LINES]
        if len(problems) > REPORT_LINES:
            shown.append(f"and {len(problems) - REPORT_LINES} more")
        raise PeerError(f"devices on nets differ (own {len(own)} devices, {len(own_merged)} merged; "
                        f"peer {len(peer)}, {len(peer_merged)} merged):\n" + "\n".join(shown))
    return len(own_merged)
