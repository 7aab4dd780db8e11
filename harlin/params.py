# ----------------------------------------------------------------------------
# params.py    reads and writes SPICE .param files
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

NAME = re.compile(r"[a-z_][a-z0-9_]*\Z")
ASSIGNMENT = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class ParamError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Only plain numbers are accepted, without SPICE suffixes or expressions, so
# that Python and ngspice read exactly the same values.

def parse(text, where="parameters"):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.lower().startswith(".param "):
            raise ParamError(f"{where}:{number}: not a .param line: {stripped}")
        rest = stripped[len(".param "):]
        position = 0
        found = False
        while position < len(rest):
            match = ASSIGNMENT.match(rest, position)
            if not match:
                raise ParamError(f"{where}:{number}: garbled assignment: {rest[position:].strip()}")
            name, value = match.group(1).lower(), match.group(2)
            try:
                parsed = float(value)
            except ValueError:
                raise ParamError(f"{where}:{number}: {name} is not a plain number: {value}") from None
            if not math.isfinite(parsed):
                raise ParamError(f"{where}:{number}: {name} is not finite")
            if name in values:
                raise ParamError(f"{where}:{number}: {name} is given twice")
            values[name] = parsed
            position = match.end()
            found = True
            while position < len(rest) and rest[position].isspace():
                position += 1
        if not found:
            raise ParamError(f"{where}:{number}: .param line without an assignment")
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file missing: {path}")
    return parse(path.read_text(), where=str(path))


def require(values, names, where="parameters"):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamError(f"{where}: missing parameter(s): {', '.join(missing)}")
    return [values[name] for name in names]


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def format_value(value):
    if isinstance(value, int) or float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6g}"


def line(pairs):
    """One .param line of (name, value) pairs, in columns."""
    for name, _ in pairs:
        if not NAME.match(name):
            raise ParamError(f"bad parameter name: {name}")
    return ".param " + "  ".join(f"{name} = {format_value(value):<8}" for name, value in pairs).rstrip()


# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# A sizes file gives each device NAME the width and length of one unit in um
# (NAME_w, NAME_l). The device is NAME_series stages from source to drain,
# each of NAME_parallel units. The schematic, the layout and the hand
# analysis all read a device's size through device_sizes.

SIZE_QUANTITIES = ("w", "l", "series", "parallel")
SIZE_NAME = re.compile(r"(.+)_(w|l|series|parallel)\Z")


def device_sizes(values, where="parameters", required=()):
    """{device: (width, length, series, parallel)} by lowercase name.

    Every device named in values and every one in required needs all four
    quantities, a positive unit and whole counts of at least 1.
    """
    names = {match.group(1) for match in map(SIZE_NAME.match, values) if match}
    names |= {name.lower() for name in required}
    sizes = {}
    for name in sorted(names):
        width, length, series, parallel = require(
            values, [f"{name}_{quantity}" for quantity in SIZE_QUANTITIES], where)
        if width <= 0 or length <= 0:
            raise ParamError(f"{where}: {name.upper()} has a unit of {width:g} x {length:g} um")
        for quantity, count in (("series", series), ("parallel", parallel)):
            if count != int(count) or count < 1:
                raise ParamError(f"{where}: {name}_{quantity} = {count:g} is not a whole count")
        sizes[name] = (width, length, int(series), int(parallel))
    return sizes
