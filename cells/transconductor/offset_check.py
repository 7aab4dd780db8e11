# ----------------------------------------------------------------------------
# offset_check.py    input offset sensitivity and the null of one sample
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import ngspice, params  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"
SIZES   = ROOT / "cells" / "transconductor" / "sizes.spice"
NOMINAL = ROOT / "tests" / "cases" / "nominal.toml"
SCRIPT  = "cells/transconductor/offset_check.py"

SUBCIRCUIT = [".subckt", "transconductor", "VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
UNIT       = re.compile(r"^X(M[BC]?\d+)([A-Z]*)$")

# mismatch parameter of each kit model
MISMATCH = {
    "sg13_hv_nmos": "sg13g2_hv_nmos_delvto_mm",
    "sg13_hv_pmos": "sg13g2_hv_pmos_delvto_mm",
}

STEP_V           = 1e-3
CONFIRM_FRACTION = 1e-3
SENSITIVITY_S    = 300
SAMPLE_S         = 120

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class OffsetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise OffsetError(f"{where}: not a plain SPICE number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subcircuit_span(lines):
    """First and last line index of the transconductor subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if [token.lower() for token in line.split()[:2]] == SUBCIRCUIT[:2]]
    if not starts:
        raise OffsetError("the netlist has no transconductor subcircuit")
    if len(starts) > 1:
        raise OffsetError("the netlist defines the transconductor subcircuit twice")
    start = starts[0]
    if [token.lower() for token in lines[start].split()] != [port.lower() for port in SUBCIRCUIT]:
        raise OffsetError(f"unexpected subcircuit ports: {lines[start].strip()}")
    for index in range(start + 1, len(lines)):
        head = lines[index].split()[:1]
        if head and head[0].lower() == ".subckt":
            raise OffsetError(f"line {index + 1}: nested subcircuit")
        if head and head[0].lower() == ".ends":
            return start, index
    raise OffsetError("the transconductor subcircuit has no .ends")


def parse_unit(line, where):
    tokens = line.split()
    name = tokens[0]
    match = UNIT.match(name)
    if not match:
        raise OffsetError(f"{where}: instance {name} is not a transistor unit X<device><suffix>")
    if len(tokens) < 6:
        raise OffsetError(f"{where}: {name} has fewer than four nodes and a model")
    drain, gate, source, bulk, model = tokens[1:6]
    if model not in MISMATCH:
        raise OffsetError(f"{where}: {name} uses model {model}, which has no mismatch parameter here")
    settings = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise OffsetError(f"{where}: {name} has a garbled parameter: {token}")
        settings[key.lower()] = value
    for key in ("w", "l"):
        if key not in settings:
            raise OffsetError(f"{where}: {name} gives no {key}")
    return {
        "unit":   name,
        "device": match.group(1),
        "model":  model,
        "drain":  drain,
        "gate":   gate,
        "source": source,
        "bulk":   bulk,
        "w":      spice_number(settings["w"], f"{where}: {name} w"),
        "l":      spice_number(settings["l"], f"{where}: {name} l"),
        "m":      spice_number(settings.get("m", "1"), f"{where}: {name} m"),
    }


def read_units(text):
    """Transistor units of the subcircuit, in netlist order."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines)
    units = []
    for index in range(start + 1, end):
        stripped = lines[index].strip()
        if not stripped or stripped.startswith(("*", ".")):
            continue
        where = f"netlist line {index + 1}"
        if stripped.startswith("+"):
            raise OffsetError(f"{where}: continuation lines are not read")
        units.append(parse_unit(stripped, where))
    if not units:
        raise OffsetError("the transconductor subcircuit has no transistor units")
    names = [unit["unit"] for unit in units]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise OffsetError(f"units given twice: {', '.join(twice)}")
    return units


def subcircuit_text(text):
    lines = text.splitlines()
    start, end = subcircuit_span(lines)
    return "\n".join(lines[start:end + 1])


def with_gate_sources(text):
    """Netlist with every unit's gate fed through its own 0 V source."""
    read_units(text)
    lines = text.splitlines()
    start, end = subcircuit_span(lines)
    rewritten = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not start < index < end or not stripped or stripped.startswith(("*", ".")):
            rewritten.append(line)
            continue
        match = re.match(r"^(\s*(\S+)\s+\S+\s+)(\S+)(.*)$", line)
        name, gate = match.group(2), match.group(3)
        rewritten.append(f"{match.group(1)}gs_{name}{match.group(4)}")
        rewritten.append(f"vgs_{name} gs_{name} {gate} dc 0")
    return "\n".join(rewritten) + ("\n" if text.endswith("\n") else "")


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def mismatch_file():
    return ngspice.kit_file("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")


def read_mismatch(path=None):
    """Threshold mismatch coefficient in V um of each model."""
    path = Path(path) if path is not None else mismatch_file()
    if not path.is_file():
        raise OffsetError(f"mismatch parameter file missing: {path}")
    text = path.read_text()
    coefficients = {}
    for model, name in MISMATCH.items():
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text,
                           re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            state = "missing" if not found else "given more than once"
            raise OffsetError(f"{path}: {name} is {state}")
        value = spice_number(found[0], f"{path}: {name}")
        if not value > 0:
            raise OffsetError(f"{path}: {name} is not positive ({found[0]})")
        coefficients[model] = value
    return coefficients


def threshold_sigma(unit, coefficients):
    # same area scaling as the kit's model card, with W and L in um
    area = unit["m"] * unit["w"] * 1e6 * unit["l"] * 1e6
    return coefficients[unit["model"]] / math.sqrt(area)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def read_bias(sizes=SIZES, nominal=NOMINAL):
    ib, vcm = params.require(params.read(sizes), ["ib", "vcm"], where=str(sizes))
    nominal = Path(nominal)
    if not nominal.is_file():
        raise OffsetError(f"bench conditions missing: {nominal}")
    with open(nominal, "rb") as handle:
        conditions = tomllib.load(handle).get("bias", {})
    missing = [key for key in ("vdd_v", "vout_v") if key not in conditions]
    if missing:
        raise OffsetError(f"{nominal} [bias]: missing {', '.join(missing)}")
    return {"ib": ib, "vcm": vcm, "vdd": conditions["vdd_v"], "vout": conditions["vout_v"]}


def library_section(section):
    library = ngspice.corner_library()
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", library.read_text(),
                     re.MULTILINE | re.IGNORECASE):
        raise OffsetError(f"{library.name} has no section {section}")
    return f".lib {library} {section}"


def run_log(deck, folder, limit_s, name):
    """Runs a deck and returns its log, which the caller parses."""
    ngspice.run(deck, folder, [], limit_s, name=name)
    return (Path(folder) / f"{name}.log").read_text(errors="replace")


def drive(bias, vdiff):
    return [f"alter vinp dc = {bias['vcm'] + vdiff / 2:.12g}",
            f"alter vinn dc = {bias['vcm'] - vdiff / 2:.12g}"]


def bench(title, section, subcircuit, bias, temp, control, header=()):
    lines = [
        title,
        library_section(section),
        *header,
        f".temp {temp:g}",
        "",
        subcircuit,
        "",
        "Xdut VDD VSS INP INN OUT IBIAS transconductor",
        "",
        "* supplies and bias",
        f"vdd   VDD   0     {bias['vdd']:.12g}",
        "vss   VSS   0     0",
        f"ibias VDD   IBIAS {bias['ib']:.12g}",
        "",
        "* inputs about vcm, OUT held by vout",
        f"vinp  INP   0     dc {bias['vcm']:.12g}",
        f"vinn  INN   0     dc {bias['vcm']:.12g}",
        f"vout  OUT   0     {bias['vout']:.12g}",
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------
# The vout source's current is the current out of OUT. Plot op1 holds the
# rest point, and every later op is compared with it.

def figure_name(unit):
    return f"d_{unit['unit'].lower()}"


def sensitivity_control(units, bias):
    control = ["op", "let i0 = vout#branch", "print i0"]
    control += drive(bias, STEP_V)
    control += ["op", f"let gm = (vout#branch - op1.vout#branch) / {STEP_V:g}", "print gm"]
    control += drive(bias, 0.0)
    for unit in units:
        source = f"v.xdut.vgs_{unit['unit'].lower()}"
        control += [
            f"alter {source} dc = {STEP_V:g}",
            "op",
            f"let {figure_name(unit)} = vout#branch - op1.vout#branch",
            f"print {figure_name(unit)}",
            f"alter {source} dc = 0",
        ]
    control += ["op", "let rest = vout#branch - op1.vout#branch", "print rest"]
    return control


def sensitivity_figures(text, units):
    """Figures of the sensitivity run's log, as gm, i0 and the unit deltas."""
    names = ["i0", "gm", "rest"] + [figure_name(unit) for unit in units]
    return ngspice.parse_figures(text, names)


def sensitivity_table(units, figures, coefficients):
    gm = figures["gm"]
    if not gm > 0:
        raise OffsetError(f"Gm at V = 0 is not positive ({gm:.3g} S)")
    if not abs(figures["rest"]) < CONFIRM_FRACTION * gm * STEP_V:
        raise OffsetError(f"the rest point moved by {figures['rest']:.3g} A after every "
                          f"gate source was set back")

    rows = []
    for unit in units:
        sensitivity = -figures[figure_name(unit)] / (gm * STEP_V)
        sigma = threshold_sigma(unit, coefficients)
        rows.append({
            "device":       unit["device"],
            "unit":         unit["unit"],
            "model":        unit["model"],
            "w_um":         unit["w"] * 1e6,
            "l_um":         unit["l"] * 1e6,
            "sensitivity":  sensitivity,
            "sigma_mv":     sigma * 1e3,
            "variance_mv2": (sensitivity * sigma * 1e3) ** 2,
        })
    total = math.fsum(row["variance_mv2"] for row in rows)
    if not total > 0:
        raise OffsetError("no unit moves the offset")
    for row in rows:
        row["share"] = row["variance_mv2"] / total

    devices = {}
    for row in rows:
        devices.setdefault(row["device"], []).append(row)
    device_rows = []
    for device, members in devices.items():
        variance = math.fsum(row["variance_mv2"] for row in members)
        device_rows.append({
            "device":       device,
            "model":        members[0]["model"],
            "units":        len(members),
            "sensitivity":  math.fsum(row["sensitivity"] for row in members),
            "variance_mv2": variance,
            "sigma_mv":     math.sqrt(variance),
            "share":        variance / total,
        })
    device_rows.sort(key=lambda row: (-row["share"], row["device"]))

    return {
        "gm_s":     gm,
        "vos_v":    -figures["i0"] / gm,
        "units":    rows,
        "devices":  device_rows,
        "sigma_mv": math.sqrt(total),
    }


def sensitivity(netlist_path=NETLIST, corner="tt", temp=27.0, folder=None, bias=None):
    """vos sensitivity to each unit's gate shift and the sigma it predicts.

    A gate shift of +d acts as a kit delvto of -d on an NMOS unit and of +d
    on a PMOS unit, so the sign of a sensitivity per delvto flips for NMOS.
    """
    folder = Path(folder) if folder is not None else ROOT / "build" / "offset" / "sensitivity"
    bias = bias or read_bias()
    text = Path(netlist_path).read_text()
    units = read_units(text)
    coefficients = read_mismatch()
    deck = bench(f"offset sensitivity, corner {corner}, {temp:g} C", f"mos_{corner}",
                 subcircuit_text(with_gate_sources(text)), bias, temp,
                 sensitivity_control(units, bias))
    log = run_log(deck, folder, SENSITIVITY_S, "sensitivity")
    result = sensitivity_table(units, sensitivity_figures(log, units), coefficients)
    result.update(corner=corner, temp=temp)
    write_sensitivity(result, folder)
    return result


# ----------------------------------------------------------------------------
# One mismatch sample
# ----------------------------------------------------------------------------
# The kit applies mismatch wherever mm_ok = 1, its default, and draws from
# the seed of .option seed. The inputs are driven to the vos found from the
# slope, and the output current there must vanish.

SAMPLE_FIGURES = ["i0", "gm", "vos", "iconfirm"]


def confirm_null(current, gm):
    """Fails unless the current at the estimated vos is near zero."""
    limit = CONFIRM_FRACTION * gm * STEP_V
    if not abs(current) < limit:
        raise OffsetError(f"output current at the estimated vos is {current:.3g} A, "
                          f"above {limit:.3g} A")


def sample_control(bias):
    control = ["op"]
    control += drive(bias, STEP_V)
    control += [
        "op",
        f"let gm = (vout#branch - op1.vout#branch) / {STEP_V:g}",
        "let vos = -op1.vout#branch / gm",
        f"let vp = {bias['vcm']:.12g} + vos / 2",
        f"let vn = {bias['vcm']:.12g} - vos / 2",
        "alter vinp dc = vp",
        "alter vinn dc = vn",
        "op",
        "let i0 = op1.vout#branch",
        f"let gm = (op2.vout#branch - op1.vout#branch) / {STEP_V:g}",
        "let vos = -i0 / gm",
        "let iconfirm = vout#branch",
        "print i0 gm vos iconfirm",
    ]
    return control


def sample_figures(text):
    return ngspice.parse_figures(text, SAMPLE_FIGURES)


def sample_vos(figures):
    if not figures["gm"] > 0:
        raise OffsetError(f"Gm at V = 0 is not positive ({figures['gm']:.3g} S)")
    confirm_null(figures["iconfirm"], figures["gm"])
    return figures["vos"]


def run_sample(subcircuit, bias, corner, temp, seed, folder):
    deck = bench(f"offset sample {seed}, corner {corner}, {temp:g} C", f"mos_{corner}_mismatch",
                 subcircuit, bias, temp, sample_control(bias), header=[f".option seed={seed}"])
    return sample_vos(sample_figures(run_log(deck, folder, SAMPLE_S, "sample")))


# ----------------------------------------------------------------------------
# Offset by a DC sweep
# ----------------------------------------------------------------------------
# The second measurement of a gradient sum. Every unit has its own gate
# source, the listed ones are set to their shift, and the offset is where the
# output current of a fine sweep of INP (INN at vcm) crosses zero. The sweep
# runs once with every source at 0 V and once shifted, and the difference is
# the offset that the shifts add. The tight tolerances keep the current at
# the crossing (5 pA per step) well above the solver's error.

SWEEP_SPAN_V  = 250e-6
SWEEP_STEP_V  = 0.5e-6
SWEEP_S       = 300
SWEEP_OPTIONS = ".option reltol=1e-6 abstol=1e-15"
SWEEP_FILES   = ("level.txt", "shifted.txt")


def sweep_control(bias, shifts, units):
    names = {unit["unit"] for unit in units}
    unknown = sorted(set(shifts) - names)
    if unknown:
        raise OffsetError(f"no unit {unknown[0]} in the netlist to shift")
    if not shifts:
        raise OffsetError("no unit to shift")
    points = round(2 * SWEEP_SPAN_V / SWEEP_STEP_V)
    low = bias["vcm"] - SWEEP_SPAN_V
    high = low + points * SWEEP_STEP_V
    sweep = f"dc vinp {low:.12g} {high:.12g} {SWEEP_STEP_V:.12g}"
    control = [sweep, f"wrdata {SWEEP_FILES[0]} v(inp) vout#branch"]
    for name in sorted(shifts):
        control.append(f"alter v.xdut.vgs_{name.lower()} dc = {shifts[name]:.9e}")
    control += [sweep, f"wrdata {SWEEP_FILES[1]} v(inp) vout#branch"]
    return control


def read_sweep(path, vcm):
    """Input offset from vcm and output current of each swept point."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"sweep data missing: {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise OffsetError(f"{path} line {number}: not a row of numbers: {line.strip()}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise OffsetError(f"{path} line {number}: expected four finite numbers: {line.strip()}")
        points.append((values[0] - vcm, values[3]))
    if len(points) < 2:
        raise OffsetError(f"{path}: fewer than two swept points")
    return points


def crossing(points):
    """Input of the one zero crossing of the current, interpolated linearly."""
    signs = [(current > 0) - (current < 0) for _, current in points]
    found = [points[index][0] for index, sign in enumerate(signs) if sign == 0]
    for index in range(len(points) - 1):
        if signs[index] * signs[index + 1] < 0:
            (x1, i1), (x2, i2) = points[index], points[index + 1]
            found.append(x1 - i1 * (x2 - x1) / (i2 - i1))
    if not found:
        raise OffsetError(f"the output current does not cross zero between "
                          f"{points[0][0] * 1e6:.4g} and {points[-1][0] * 1e6:.4g} uV")
    if len(found) > 1:
        raise OffsetError(f"the output current crosses zero {len(found)} times")
    return found[0]


def swept_shift(shifts, netlist_path=NETLIST, corner="tt", temp=27.0, folder=None, bias=None):
    """Offset that the given gate shifts (V per unit name) add, by DC sweeps."""
    folder = Path(folder) if folder is not None else ROOT / "build" / "offset" / "sweep"
    bias = bias or read_bias()
    text = Path(netlist_path).read_text()
    units = read_units(text)
    deck = bench(f"offset by dc sweep, corner {corner}, {temp:g} C", f"mos_{corner}",
                 subcircuit_text(with_gate_sources(text)), bias, temp,
                 sweep_control(bias, shifts, units), header=[SWEEP_OPTIONS])
    for name in SWEEP_FILES:
        (folder / name).unlink(missing_ok=True)
    run_log(deck, folder, SWEEP_S, "sweep")
    level, shifted = (crossing(read_sweep(folder / name, bias["vcm"])) for name in SWEEP_FILES)
    return {"level_v": level, "shifted_v": shifted, "shift_v": shifted - level}


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def written_by(result):
    return f"# written by {SCRIPT}, corner {result['corner']}, {result['temp']:g} C"


def write_sensitivity(result, folder):
    lines = [written_by(result),
             "device,model,units,sensitivity,sigma_mv,variance_mv2,share_percent"]
    for row in result["devices"]:
        lines.append(f"{row['device']},{row['model']},{row['units']},{row['sensitivity']:.6g},"
                     f"{row['sigma_mv']:.6g},{row['variance_mv2']:.6g},{row['share'] * 100:.4g}")
    lines.append(f"total,,{len(result['units'])},,{result['sigma_mv']:.6g},"
                 f"{result['sigma_mv'] ** 2:.6g},100")
    (folder / "sensitivity_devices.csv").write_text("\n".join(lines) + "\n")

    lines = [written_by(result),
             "device,unit,model,w_um,l_um,sensitivity,sigma_mv,variance_mv2,share_percent"]
    for row in result["units"]:
        lines.append(f"{row['device']},{row['unit']},{row['model']},{row['w_um']:g},{row['l_um']:g},"
                     f"{row['sensitivity']:.6g},{row['sigma_mv']:.6g},{row['variance_mv2']:.6g},"
                     f"{row['share'] * 100:.4g}")
    (folder / "sensitivity_units.csv").write_text("\n".join(lines) + "\n")


def print_sensitivity(result):
    print(f"sensitivity at {result['corner']}, {result['temp']:g} C: "
          f"Gm {result['gm_s'] * 1e6:.4g} uA/V, nominal vos {result['vos_v'] * 1e3:.4g} mV")
    print()
    print(f"{'device':<7} {'unit':<7} {'model':<13} {'W um':>6} {'L um':>6} "
          f"{'dvos/dvg':>9} {'sigma mV':>9} {'var mV2':>9} {'share %':>8}")
    for row in result["units"]:
        print(f"{row['device']:<7} {row['unit']:<7} {row['model']:<13} {row['w_um']:>6g} "
              f"{row['l_um']:>6g} {row['sensitivity']:>9.4f} {row['sigma_mv']:>9.4f} "
              f"{row['variance_mv2']:>9.4f} {row['share'] * 100:>8.2f}")
    print()
    print(f"{'device':<7} {'model':<13} {'units':>5} {'dvos/dvg':>9} {'sigma mV':>9} "
          f"{'var mV2':>9} {'share %':>8}")
    for row in result["devices"]:
        print(f"{row['device']:<7} {row['model']:<13} {row['units']:>5} {row['sensitivity']:>9.4f} "
              f"{row['sigma_mv']:>9.4f} {row['variance_mv2']:>9.4f} {row['share'] * 100:>8.2f}")
    print(f"{'total':<7} {'':<13} {len(result['units']):>5} {'':>9} {result['sigma_mv']:>9.4f} "
          f"{result['sigma_mv'] ** 2:>9.4f} {100:>8.2f}")


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def command_line():
    parser = argparse.ArgumentParser(description="input offset sensitivity of the transconductor")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "offset" / "sensitivity")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    return parser


def main(arguments=None):
    options = command_line().parse_args(arguments)
    if not options.netlist.is_file():
        raise OffsetError(f"netlist missing: {options.netlist} (make -s netlist writes it)")
    print_sensitivity(sensitivity(options.netlist, options.corner, options.temp, options.folder))


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, ngspice.SimulationError, params.ParamError, OSError,
            tomllib.TOMLDecodeError) as error:
        sys.exit(f"offset_check: {error}")
