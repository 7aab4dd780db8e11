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
    child: str
    nets: int
    copies: int


@dataclass
class _Circuit:
    pins: int
    devices: list = field(default_factory=list)
    placements: list = field(default_factory=list)


def parse_devices(text):
    """MOS devices of an extracted netlist as (model, W, L, AS, AD, PS, PD).

    The netlist is flattened from its top circuit, so a device counts once
    for every placement of the subcircuit that holds it.
    """
    circuits = _read_circuits(_statements(text))
    _check_placements(circuits)
    _check_loops(circuits)
    placed = {placement.child for circuit in circuits.values() for placement in circuit.placements}
    tops = [name for name in circuits if name not in placed]
    if len(tops) != 1:
        raise ValueError(f"extracted netlist has {len(tops)} top circuits "
                         f"({', '.join(tops) or 'none'}), expected exactly one")
    return list(_flatten(circuits, tops[0], {}))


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
            circuits[name] = _Circuit(pins=len(tokens) - 2)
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
            circuits[current].devices.append(_parse_mos(line))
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
    return _Placement(line=line, child=tokens[-1], nets=len(tokens) - 2, copies=copies)


def _check_placements(circuits):
    for name, circuit in circuits.items():
        for placement in circuit.placements:
            child = circuits.get(placement.child)
            if child is None:
                raise ValueError(f"subcircuit {placement.child} placed in {name} is not defined: "
                                 f"{placement.line!r}")
            if placement.nets != child.pins:
                raise ValueError(f"call of {placement.child} in {name} connects {placement.nets} nets "
                                 f"to {child.pins} pins: {placement.line!r}")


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
        devices = list(circuit.devices)
        for placement in circuit.placements:
            devices += _flatten(circuits, placement.child, flat) * placement.copies
        flat[name] = devices
    return flat[name]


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
