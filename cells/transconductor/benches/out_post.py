# ----------------------------------------------------------------------------
# out_post.py    output resistance and compliance from the out sweeps
# ----------------------------------------------------------------------------
import math
import os
import sys
import tomllib
from pathlib import Path

NOMINAL = Path(__file__).resolve().parents[3] / "tests" / "cases" / "nominal.toml"
SWEEPS = ("out_zero.txt", "out_plus.txt", "out_minus.txt")
HEADER = ("v-sweep", "i(vout)")


class PostError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_rows(path, columns, names=None):
    """Rows of a wrdata file with the given number of columns, as float tuples.

    The first line must be the header that wr_vecnames writes, one vector
    name a column, and the given names where there are any. A first line
    that parses as numbers (nan among them) is never taken for a header, so
    that a garbled first row cannot drop out and leave the sweep short.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name}: missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise PostError(f"{path.name}: empty")

    # header
    number, line = lines[0]
    header = line.split()
    wanted = " ".join(names) if names else f"of {columns} vector names"
    if (len(header) != columns or any(_parses(field) for field in header)
            or (names and header != list(names))):
        raise PostError(f"{path.name}: line {number} is not the header {wanted}: {line.strip()}")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns or not all(_is_number(field) for field in fields):
            raise PostError(f"{path.name}: garbled line {number}: {line.strip()}")
        rows.append(tuple(float(field) for field in fields))
    return rows


def read_sweep(path, names=None):
    """Read a two-column wrdata file into (sweep, value) lists."""
    rows = read_rows(path, 2, names)
    sweep = [row[0] for row in rows]
    value = [row[1] for row in rows]
    if len(sweep) < 3:
        raise PostError(f"{Path(path).name}: fewer than three points")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise PostError(f"{Path(path).name}: sweep is not strictly increasing")
    return sweep, value


def _parses(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _is_number(text):
    return _parses(text) and math.isfinite(float(text))


def nominal():
    with open(NOMINAL, "rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------------
# Run folder and report
# ----------------------------------------------------------------------------

def signoff_folder(environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(folder)


def positive(text, what):
    """A finite number above zero, or a PostError naming what it is."""
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PostError(f"{what} is not positive: {text!r}")
    return value


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def entry(tool, main):
    """Run a post's main, turning every failure into a message and exit 1."""
    try:
        main()
    except (PostError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"{tool}: {error}")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def interpolate(sweep, value, at):
    if not sweep[0] <= at <= sweep[-1]:
        raise PostError(f"{at} V lies outside the sweep {sweep[0]} to {sweep[-1]} V")
    for index in range(1, len(sweep)):
        if sweep[index] >= at:
            fraction = (at - sweep[index - 1]) / (sweep[index] - sweep[index - 1])
            return value[index - 1] + fraction * (value[index] - value[index - 1])
    return value[-1]


def resistances(sweep, current):
    """Small-signal resistance at each inner point, from central differences.

    The current is the one out of OUT into the holding source, which falls as
    OUT rises through a positive resistance. A rising current is a negative
    resistance and stays negative, so that it fails the rout row.
    """
    result = []
    for index in range(1, len(sweep) - 1):
        slope = (current[index + 1] - current[index - 1]) / (sweep[index + 1] - sweep[index - 1])
        result.append((sweep[index], math.inf if slope == 0 else -1 / slope))
    return result


def least_resistance(sweep, current, low, high):
    if sweep[0] >= low or sweep[-1] <= high:
        raise PostError(f"the sweep does not cover {low} to {high} V with a point beyond each end")
    inside = [resistance for voltage, resistance in resistances(sweep, current)
              if low - 1e-9 <= voltage <= high + 1e-9]
    if not inside:
        raise PostError(f"no points between {low} and {high} V")
    if min(inside) == math.inf:
        raise PostError(f"the current does not move between {low} and {high} V")
    return min(inside)


def compliance(sweep, current, centre, least):
    """Edges of the interval around centre where the resistance stays at least least."""
    points = resistances(sweep, current)

    def edge(direction):
        outward = sorted((point for point in points if (point[0] - centre) * direction >= 0),
                         key=lambda point: abs(point[0] - centre))
        inner_v, inner_r = centre, None
        for voltage, resistance in outward:
            if resistance < least:
                if inner_r is None or math.isinf(inner_r):
                    return inner_v
                fraction = (inner_r - least) / (inner_r - resistance)
                return inner_v + fraction * (voltage - inner_v)
            inner_v, inner_r = voltage, resistance
        return inner_v

    return edge(-1), edge(+1)


def figures(sweeps, low, high, centre, least):
    """Worst figures over the sweeps, each given as (sweep, current)."""
    if not sweeps:
        raise PostError("no sweeps")
    smallest = min(least_resistance(sweep, current, low, high) for sweep, current in sweeps)
    edges = [compliance(sweep, current, centre, least) for sweep, current in sweeps]
    return {
        "rout_mohm": smallest / 1e6,
        "vlow_v":    max(lower for lower, _ in edges),
        "vhigh_v":   min(upper for _, upper in edges),
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(environ=os.environ):
    folder = signoff_folder(environ)
    settings = nominal()
    sweeps = [read_sweep(folder / name, HEADER) for name in SWEEPS]
    low, high = settings["out"]["range_v"]
    report(figures(sweeps, low, high, settings["out"]["centre_v"],
                   settings["out"]["rout_min_mohm"] * 1e6))


if __name__ == "__main__":
    entry("out_post", main)
