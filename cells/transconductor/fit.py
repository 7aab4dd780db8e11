# ----------------------------------------------------------------------------
# fit.py    square-law beta and VT of the hv units
# ----------------------------------------------------------------------------
import argparse
import math
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------
# Every unit is diode-connected. Vsb puts the NMOS bulk below its source and
# the PMOS n-well above its source. The density range is I*L/W in uA. The
# quad is fitted at three source-bulk voltages, because S1 and S2 follow the
# common mode, and as the stack of five units that the block draws, because
# the stack carries about 3% more Gm at ff -40 C than one unit at five times
# its density. Density is then per square of the whole stack.

# Each unit is given here only. The table carries it to the sizing script, so
# a changed unit needs make fit and then make sizing.

ROLES = [
    # role            model            W um   L um  series  Vsb V   low uA  high uA
    ("quad_low",      "sg13_hv_nmos",   4.0,  10.0,  5,     0.6,    1.0,   100.0),
    ("quad",          "sg13_hv_nmos",   4.0,  10.0,  5,     1.0,    1.0,   100.0),
    ("quad_high",     "sg13_hv_nmos",   4.0,  10.0,  5,     1.4,    1.0,   100.0),
    ("nmos_mirror",   "sg13_hv_nmos",   8.0,  10.0,  1,     0.0,    0.5,    30.0),
    ("pmos_mirror",   "sg13_hv_pmos",  10.0,  10.0,  1,     0.0,    0.05,   10.0),
    ("pmos_cascode",  "sg13_hv_pmos",  10.0,   1.0,  1,     0.33,   0.02,    5.0),
    ("nmos_cascode",  "sg13_hv_nmos",  10.0,   4.0,  1,     0.85,   0.1,    10.0),
]

CORNERS      = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 85]

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------

SWEEP_START_V  = 0.3
SWEEP_STEP_V   = 0.005
SWEEP_POINTS   = 501
MINIMUM_POINTS = 10
REFINED_DEGREE = 4
WORKERS        = 2
GUARD_S        = 120

SWEEP_FILE = "sweep.txt"
TABLE      = ROOT / "cells" / "transconductor" / "beta_vt.toml"
RUNS       = ROOT / "build" / "fit"

Role = namedtuple("Role", "name model width_um length_um series vsb_v low_ua high_ua")
UNITS = {row[0]: Role(*row) for row in ROLES}

RULE = "# " + "-" * 76


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------
# The polynomial works on Vgs less its mean over its half range, which keeps
# the normal equations well conditioned, and is then expanded back to powers
# of Vgs.

def line_fit(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def polynomial_fit(xs, ys, degree):
    mean_x = sum(xs) / len(xs)
    scale = max(abs(x - mean_x) for x in xs) or 1.0
    shifted = [(x - mean_x) / scale for x in xs]
    size = degree + 1
    moments = [sum(u ** power for u in shifted) for power in range(2 * size - 1)]
    matrix = [[moments[row + column] for column in range(size)]
              + [sum(y * u ** row for u, y in zip(shifted, ys))]
              for row in range(size)]

    # Gaussian elimination, partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    a = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][column] * a[column] for column in range(row + 1, size))
        a[row] = (matrix[row][size] - known) / matrix[row][row]

    # back to powers of Vgs
    coefficients = [0.0] * size
    for power, value in enumerate(a):
        for order in range(power + 1):
            coefficients[order] += (value / scale ** power * math.comb(power, order)
                                    * (-mean_x) ** (power - order))
    return coefficients


def evaluate(coefficients, x):
    return sum(value * x ** power for power, value in enumerate(coefficients))


def derivative(coefficients, x):
    return sum(power * value * x ** (power - 1) for power, value in enumerate(coefficients) if power)


def rms_pct(predicted, measured):
    squares = [((p - m) / m) ** 2 for p, m in zip(predicted, measured)]
    return 100 * math.sqrt(sum(squares) / len(squares))


# ----------------------------------------------------------------------------
# Fit of one sweep
# ----------------------------------------------------------------------------

def fit_sweep(vgs, density, low, high, where="sweep"):
    """Square law and polynomial sqrt law over the points with density in range.

    Density is in uA per square and Vgs in V. Beta comes out in uA/V^2 per
    square, and the refined coefficients take density in uA.
    """
    if len(vgs) != len(density) or not vgs:
        raise FitError(f"{where}: {len(vgs)} Vgs values against {len(density)} densities")
    if not all(math.isfinite(value) for value in list(vgs) + list(density)):
        raise FitError(f"{where}: non-finite value in the sweep")
    if any(later <= earlier for earlier, later in zip(vgs, vgs[1:])):
        raise FitError(f"{where}: Vgs does not rise strictly")
    if not 0 < low < high:
        raise FitError(f"{where}: bad density range {low} to {high} uA")
    if min(density) > low:
        raise FitError(f"{where}: the sweep starts above the bottom of the range "
                       f"({min(density):.4g} > {low:g} uA)")
    if max(density) < high:
        raise FitError(f"{where}: the sweep stops below the top of the range "
                       f"({max(density):.4g} < {high:g} uA)")

    chosen = [(v, d) for v, d in zip(vgs, density) if low <= d <= high]
    if len(chosen) < MINIMUM_POINTS:
        raise FitError(f"{where}: {len(chosen)} points in {low:g} to {high:g} uA, "
                       f"fewer than {MINIMUM_POINTS}")
    xs = [v for v, _ in chosen]
    measured = [d for _, d in chosen]
    roots = [math.sqrt(d) for d in measured]

    intercept, slope = line_fit(xs, roots)
    if slope <= 0:
        raise FitError(f"{where}: square law slope {slope:.4g} sqrt(uA)/V is not positive")
    refined = polynomial_fit(xs, roots, REFINED_DEGREE)
    rises = [derivative(refined, x) for x in xs]
    if min(rises) <= 0:
        raise FitError(f"{where}: refined law slope {min(rises):.4g} sqrt(uA)/V "
                       f"is not positive over the range")

    square = [(intercept + slope * x) ** 2 for x in xs]
    curved = [evaluate(refined, x) ** 2 for x in xs]
    return {
        "points":          len(chosen),
        "beta_uav2":       2 * slope ** 2,
        "vt_v":            -intercept / slope,
        "square_rms_pct":  rms_pct(square, measured),
        "refined":         refined,
        "refined_rms_pct": rms_pct(curved, measured),
    }


# ----------------------------------------------------------------------------
# Deck and sweep file
# ----------------------------------------------------------------------------

def sweep_stop_v():
    return SWEEP_START_V + (SWEEP_POINTS - 1) * SWEEP_STEP_V


def meter(role):
    return f"i(vmeter_{role.name})"


def stack(role, drain, gate, source, bulk, size):
    """Units in series from source to drain, as the block draws them."""
    nodes = [source] + [f"n_{role.name}_{index}" for index in range(1, role.series)] + [drain]
    return [f"x_{role.name}_{index} {nodes[index + 1]} {gate} {nodes[index]} {bulk} {role.model} {size}"
            for index in range(role.series)]


def deck(corner, temp_c):
    lines = [
        f"hv unit sweeps at {corner} {temp_c} C",
        f".lib {ngspice.corner_library()} mos_{corner}",
        f".temp {temp_c}",
        "",
        "vsweep sweep 0 0",
    ]

    # NMOS source at ground, PMOS source on the sweep, gates on drains
    for role in UNITS.values():
        size = f"w={role.width_um:g}u l={role.length_um:g}u"
        drain, bulk = f"d_{role.name}", f"b_{role.name}"
        lines.append("")
        if role.model == "sg13_hv_nmos":
            lines += [f"vmeter_{role.name} sweep {drain} 0",
                      f"vbulk_{role.name} 0 {bulk} {role.vsb_v:g}"]
            lines += stack(role, drain, drain, "0", bulk, size)
        else:
            lines += [f"vmeter_{role.name} {drain} 0 0",
                      f"vbulk_{role.name} {bulk} sweep {role.vsb_v:g}"]
            lines += stack(role, drain, drain, "sweep", bulk, size)

    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep {SWEEP_START_V:g} {sweep_stop_v():g} {SWEEP_STEP_V:g}",
        f"wrdata {SWEEP_FILE} " + " ".join(meter(role) for role in UNITS.values()),
        "let points = length(v(sweep))",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, columns):
    """Read a wrdata file with a header line into (scale, {column: values})."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    header = lines[0].split()
    missing = [column for column in columns if column not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: garbled line {number}: {line.strip()}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path}: no data lines")

    scale = [row[0] for row in rows]
    return scale, {column: [row[header.index(column)] for row in rows] for column in columns}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def condition_name(corner, temp_c):
    return f"{corner}_{'m' if temp_c < 0 else ''}{abs(temp_c)}"


def fit_condition(folder, corner, temp_c):
    name = condition_name(corner, temp_c)
    folder = Path(folder) / name
    figures = ngspice.run(deck(corner, temp_c), folder, ["points"], GUARD_S, name=name)
    if figures["points"] != SWEEP_POINTS:
        raise FitError(f"{name}: {figures['points']:g} sweep points, not {SWEEP_POINTS}")

    vgs, currents = read_sweep(folder / SWEEP_FILE, [meter(role) for role in UNITS.values()])
    if len(vgs) != SWEEP_POINTS:
        raise FitError(f"{name}: {len(vgs)} lines in {SWEEP_FILE}, not {SWEEP_POINTS}")
    for end, wanted in ((vgs[0], SWEEP_START_V), (vgs[-1], sweep_stop_v())):
        if abs(end - wanted) > 1e-6:
            raise FitError(f"{name}: sweep ends at {end:g} V, not {wanted:g} V")

    entries = []
    for role in UNITS.values():
        density = [current * 1e6 * role.length_um * role.series / role.width_um
                   for current in currents[meter(role)]]
        where = f"{role.name} at {corner} {temp_c} C"
        result = fit_sweep(vgs, density, role.low_ua, role.high_ua, where)
        entries.append({"role": role.name, "corner": corner, "temp_c": temp_c, **result})
    return entries


def fit_all(folder):
    conditions = [(corner, temp_c) for corner in CORNERS for temp_c in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(fit_condition, folder, *condition) for condition in conditions]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    entries = [entry for result in results for entry in result]
    order = {role: index for index, role in enumerate(UNITS)}
    return sorted(entries, key=lambda entry: (order[entry["role"]],
                                              CORNERS.index(entry["corner"]),
                                              TEMPERATURES.index(entry["temp_c"])))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def decimal(value):
    """Six significant digits, always written as a TOML float."""
    return repr(float(f"{value:.6g}"))


def table_text(entries):
    lines = [
        RULE,
        "# beta_vt.toml    square-law beta and VT of the hv units",
        RULE,
        "# Generated by python3 cells/transconductor/fit.py (make fit). Do not edit.",
    ]
    for entry in entries:
        role = UNITS[entry["role"]]
        lines += [
            "",
            "[[fit]]",
            f'role       = "{role.name}"',
            f'model      = "{role.model}"',
            f"width_um   = {decimal(role.width_um)}",
            f"length_um  = {decimal(role.length_um)}",
            f"series     = {role.series:d}",
            f"vsb_v      = {decimal(role.vsb_v)}",
            f'corner     = "{entry["corner"]}"',
            f"temp_c     = {entry['temp_c']:d}",
            f"density_ua = [{decimal(role.low_ua)}, {decimal(role.high_ua)}]",
            f"points     = {entry['points']:d}",
            f"beta_uav2  = {decimal(entry['beta_uav2'])}",
            f"vt_v       = {decimal(entry['vt_v'])}",
            f"square_rms_pct  = {decimal(entry['square_rms_pct'])}",
            f"refined    = [{', '.join(decimal(c) for c in entry['refined'])}]",
            f"refined_rms_pct = {decimal(entry['refined_rms_pct'])}",
        ]
    return "\n".join(lines) + "\n"


FIELDS = {
    # field              type    list length
    "role":              (str,   None),
    "model":             (str,   None),
    "width_um":          (float, None),
    "length_um":         (float, None),
    "series":            (int,   None),
    "vsb_v":             (float, None),
    "corner":            (str,   None),
    "temp_c":            (int,   None),
    "density_ua":        (float, 2),
    "points":            (int,   None),
    "beta_uav2":         (float, None),
    "vt_v":              (float, None),
    "square_rms_pct":    (float, None),
    "refined":           (float, REFINED_DEGREE + 1),
    "refined_rms_pct":   (float, None),
}


def _check_field(value, kind, length, where):
    items = value if length is not None else [value]
    if length is not None and (not isinstance(value, list) or len(value) != length):
        raise FitError(f"{where}: not a list of {length}")
    for item in items:
        if isinstance(item, bool) or not isinstance(item, kind):
            raise FitError(f"{where}: not {kind.__name__}: {item!r}")
        if kind is float and not math.isfinite(item):
            raise FitError(f"{where}: not finite: {item!r}")


def read_table(path):
    """Fits keyed by (role, corner, temp_c), for every role and condition."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing, run make fit")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    entries = data.get("fit")
    if set(data) != {"fit"} or not isinstance(entries, list):
        raise FitError(f"{path}: expected [[fit]] tables only")

    table = {}
    for number, entry in enumerate(entries, start=1):
        where = f"{path.name} fit {number}"
        missing = [name for name in FIELDS if name not in entry]
        unknown = [name for name in entry if name not in FIELDS]
        if missing or unknown:
            raise FitError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        for name, (kind, length) in FIELDS.items():
            _check_field(entry[name], kind, length, f"{where} {name}")

        key = (entry["role"], entry["corner"], entry["temp_c"])
        if key in table:
            raise FitError(f"{where}: second entry for {key}")
        role = UNITS.get(entry["role"])
        if role is None or entry["corner"] not in CORNERS or entry["temp_c"] not in TEMPERATURES:
            raise FitError(f"{where}: unknown role or condition {key}")
        unit = [entry["model"], entry["width_um"], entry["length_um"], entry["series"], entry["vsb_v"],
                entry["density_ua"]]
        if unit != [role.model, role.width_um, role.length_um, role.series, role.vsb_v,
                    [role.low_ua, role.high_ua]]:
            raise FitError(f"{where}: {key} was fitted for another unit or range, run make fit")
        table[key] = dict(entry)

    for role in UNITS:
        for corner in CORNERS:
            for temp_c in TEMPERATURES:
                if (role, corner, temp_c) not in table:
                    raise FitError(f"{path.name}: no entry for {(role, corner, temp_c)}")
    return table


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit beta and VT of the hv units.")
    parser.add_argument("folder", nargs="?", type=Path, default=RUNS,
                        help="run folders, one per condition (default build/fit)")
    parser.add_argument("--table", type=Path, default=TABLE,
                        help="table to write (default cells/transconductor/beta_vt.toml)")
    arguments = parser.parse_args(argv)

    text = table_text(fit_all(arguments.folder))
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(text)
    read_table(arguments.table)
    print(f"wrote {arguments.table}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ngspice.SimulationError, OSError) as error:
        sys.exit(f"fit: {error}")
