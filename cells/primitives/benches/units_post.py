# ----------------------------------------------------------------------------
# units_post.py    unit currents against the fit and between equal units
# ----------------------------------------------------------------------------
import math
import os
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[3]
TABLE   = ROOT / "cells" / "transconductor" / "beta_vt.toml"
ROWS    = ROOT / "build" / "primitives"
DATA    = "units.txt"
METERS  = {"nmos_row": ("n", "vgs_n"), "pmos_row": ("p", "vsg_p")}


class PostError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_data(path):
    """Columns of the one-point wrdata file, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise PostError(f"{path.name}: {len(lines)} lines, expected a header and one row")
    header, values = lines
    if len(values) != len(header) or len(set(header)) != len(header):
        raise PostError(f"{path.name}: {len(values)} values under {len(header)} names")
    numbers = {}
    for name, text in zip(header, values):
        try:
            number = float(text)
        except ValueError:
            raise PostError(f"{path.name}: {name} is not a number: {text}") from None
        if not math.isfinite(number):
            raise PostError(f"{path.name}: {name} is not finite: {text}")
        numbers[name] = number
    return numbers


def read_units(path):
    """Units of a row netlist: model, device sizes and inner nodes by gate."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name}: missing")
    units = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        if len(words) < 7:
            raise PostError(f"{path.name}: garbled device line: {line.strip()}")
        drain, gate, source, _, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            size = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
        except (KeyError, ValueError):
            raise PostError(f"{path.name}: no w and l in: {line.strip()}") from None
        if not gate.startswith("G") or not gate[1:].isdigit():
            raise PostError(f"{path.name}: gate {gate} is no unit's")
        unit = units.setdefault(int(gate[1:]), {"model": model, "sizes": Counter(), "nodes": set()})
        if unit["model"] != model:
            raise PostError(f"{path.name}: unit {gate[1:]} mixes {unit['model']} and {model}")
        unit["sizes"][size] += 1
        unit["nodes"] |= {node for node in (drain, source) if node.startswith("N")}
    if not units:
        raise PostError(f"{path.name}: no units")
    return units


def read_fits(path=TABLE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["fit"]


def condition(environ):
    """Process corner and temperature of this run."""
    process = environ.get("SIGNOFF_PROCESS")
    temp = environ.get("SIGNOFF_TEMP")
    if not process or temp is None:
        raise PostError("SIGNOFF_PROCESS and SIGNOFF_TEMP must both be set")
    try:
        temp = float(temp)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP is not a number: {temp}") from None
    return process, temp


# ----------------------------------------------------------------------------
# Hand value and pairs
# ----------------------------------------------------------------------------

def fitted(unit, fits, process, temp):
    """Fit of a one-device unit at this condition, or None if no unit is fitted."""
    if sum(unit["sizes"].values()) != 1:
        return None
    (width, length), = unit["sizes"]
    same = [fit for fit in fits
            if fit["model"] == unit["model"] and fit["series"] == 1 and fit["vsb_v"] == 0
            and math.isclose(fit["width_um"], width) and math.isclose(fit["length_um"], length)]
    if not same:
        return None
    chosen = [fit for fit in same if fit["corner"] == process and fit["temp_c"] == temp]
    if len(chosen) != 1:
        raise PostError(f"{len(chosen)} fits of {unit['model']} {width:g}/{length:g} "
                        f"at {process} {temp:g} C, expected one")
    return chosen[0]


def hand_ua(fit, vgs):
    """Square-law current of the fitted unit, diode-connected at vgs."""
    overdrive = vgs - fit["vt_v"]
    if overdrive <= 0:
        raise PostError(f"{vgs:g} V is below the fitted VT of {fit['vt_v']:g} V")
    return fit["width_um"] / fit["length_um"] * fit["beta_uav2"] / 2 * overdrive ** 2


def signature(unit):
    return unit["model"], tuple(sorted(unit["sizes"].items())), len(unit["nodes"])


def equal_pair(units, row):
    """The two lowest-numbered units drawn alike."""
    seen = {}
    for index in sorted(units):
        key = signature(units[index])
        if key in seen:
            return seen[key], index
        seen[key] = index
    raise PostError(f"{row}: no two units are drawn alike")


def measure(row, units, data, fits, process, temp):
    prefix, bias = METERS[row]
    currents = {}
    for index in sorted(units):
        column = f"i(v{prefix}{index})"
        if column not in data:
            raise PostError(f"{DATA}: no column {column} for unit {index} of {row}")
        if data[column] <= 0:
            raise PostError(f"{row}: unit {index} draws {data[column]:g} A")
        currents[index] = data[column] * 1e6
    if bias not in data:
        raise PostError(f"{DATA}: no column {bias}")

    figures = {f"{prefix}{index}_ua": current for index, current in currents.items()}
    chosen = [(index, fitted(units[index], fits, process, temp)) for index in sorted(units)]
    chosen = [(index, fit) for index, fit in chosen if fit is not None]
    if not chosen:
        raise PostError(f"{row}: no unit has a fit in {TABLE.name}")
    index, fit = chosen[0]
    hand = hand_ua(fit, data[bias])
    figures[f"{prefix}_hand_ua"] = hand
    figures[f"{prefix}_unit_ratio"] = currents[index] / hand

    first, second = equal_pair(units, row)
    figures[f"{prefix}_pair_ratio"] = currents[first] / currents[second]
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(environ=os.environ, rows=ROWS, table=TABLE):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    process, temp = condition(environ)
    data = read_data(Path(folder) / DATA)
    fits = read_fits(table)
    figures = {}
    for row in METERS:
        figures.update(measure(row, read_units(Path(rows) / f"{row}.spice"), data, fits, process, temp))
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"units_post.py: {error}")
