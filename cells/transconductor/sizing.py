# ----------------------------------------------------------------------------
# sizing.py    chooses the transconductor's sizes and bias
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import itertools
import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from harlin import params  # noqa: E402

spec = importlib.util.spec_from_file_location("hand", HERE / "hand.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

LIMITS = ROOT / "signoff" / "transconductor.limits.toml"
NOMINAL = ROOT / "tests" / "cases" / "nominal.toml"

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# The limits come from the specification. The targets below hold room for
# what the hand analysis leaves out (mirror errors, extraction, and the
# statistics of 40 samples).

OFFSET_TARGET_MV   = 1.5
GM_MARGIN_MIN      = 0.035
CM_SPAN_MIN_V      = 1.2
THD_ROOM_DB        = 3.0
AREA_FACTOR        = 1.8
GM_BLOCK_RATIO     = 0.993
AREA_TARGET_UM2    = 36000
VSD_ROOM_V         = 0.03
OUT_ROOM_V         = 0.0

# The hand Gm is that of the quad with ideal mirrors. In the RC sign-off run
# of the first sizing (I_B 1.427 uA) the extracted block gave 0.9924 to
# 0.9947 of it at the nine conditions, so I_B is centred on 0.993 of the hand
# value.

# The hand edges of OUT lay 0.03 to 0.09 V inside the simulated ones of the
# first build, and 0.07 to 0.09 V inside those of the first RC run of these
# sizes, because the out rows take the edge where the output resistance falls
# below its minimum, past saturation. That is the room left on them. The
# edges are the range of the out rows, in nominal.toml.

# The first build's layout held 1.77 um2 of block per um2 of unit footprint,
# and the resized one 1.67, where a unit's footprint is its gate area grown
# by 1.5 um on every side.
FOOTPRINT_GROWTH_UM = 3.0

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Units are the fitted ones, read by role from the fit table, and the search
# varies how many are put in series and in parallel. MB2 and MB4 take the
# length of the PMOS mirror unit, whose law they are computed with.

BIAS_WIDTHS  = [round(0.1 * step, 1) for step in range(5, 101)]

NMOS_SERIES  = [2, 3, 4, 5, 6]
NMOS_PARALLEL = [1, 2, 3]
PMOS_SERIES  = [1, 2, 3]
PMOS_PARALLEL = [2, 3, 4, 5, 6, 7, 8, 9, 10, 12]

IB_RANGE = (0.3e-6, 5e-6)
FIRST_VCM = 2.5
IB_STEP = 0.001e-6


class SizingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for name in ("idd", "gm", "thd", "cm_span", "offset", "area"):
        if name not in rows:
            raise SizingError(f"{path}: the specification has no {name} row")
    return rows


def read_nominal(path=NOMINAL):
    with open(path, "rb") as handle:
        nominal = tomllib.load(handle)
    return nominal["bias"]["vdd_v"], nominal["stimulus"]["peak_v"]


def out_range(path=NOMINAL):
    with open(path, "rb") as handle:
        low, high = tomllib.load(handle)["out"]["range_v"]
    return low, high


# ----------------------------------------------------------------------------
# Fitted units
# ----------------------------------------------------------------------------
# The three quad fits differ only in source-bulk voltage and are read as one
# unit, because the hand analysis interpolates between them.

UNIT_FITS = {role: (role,) for role in hand.ROLES}
UNIT_FITS["quad"] = hand.QUAD_FITS


def fitted_units(table):
    """Width, length and series of each role's unit, from the fit table."""
    units = {}
    for role, fits in UNIT_FITS.items():
        found = {}
        for (name, corner, temp), entry in table.items():
            if name in fits:
                unit = (entry["width_um"], entry["length_um"], entry["series"])
                found.setdefault(unit, []).append(f"{name} {corner} {temp} C")
        missing = [name for name in fits if not any(key[0] == name for key in table)]
        if missing:
            raise SizingError(f"the fit table has no {', '.join(missing)} row")
        if len(found) > 1:
            listing = "; ".join(f"{width:g}/{length:g} x {series} at {where[0]}"
                                for (width, length, series), where in found.items())
            raise SizingError(f"the {role} rows of the fit table disagree on the unit: {listing}")
        units[role] = next(iter(found))
    return units


def read_units(path=hand.TABLE):
    fit = hand.load_fit_module()
    try:
        table = fit.read_table(path)
    except fit.FitError as error:
        raise SizingError(str(error)) from None
    return fitted_units(table)


# ----------------------------------------------------------------------------
# Sizes of one candidate
# ----------------------------------------------------------------------------

def unit_size(unit, series, parallel):
    width, length, unit_series = unit
    return hand.Size(width, length, unit_series * series, parallel)


def candidate(units, nmos_series, nmos_parallel, pmos_series, pmos_parallel, bias_width=4.0):
    sizes = {}
    for device in hand.ROLES["quad"]:
        sizes[device] = unit_size(units["quad"], 1, 1)
    for device in hand.ROLES["nmos_mirror"]:
        sizes[device] = unit_size(units["nmos_mirror"], nmos_series, nmos_parallel)
    for device in hand.ROLES["pmos_mirror"]:
        sizes[device] = unit_size(units["pmos_mirror"], pmos_series, pmos_parallel)
    for device in ("MB2", "MB4"):
        sizes[device] = hand.Size(bias_width, units["pmos_mirror"][1], 1, 1)
    for device in hand.ROLES["pmos_cascode"]:
        sizes[device] = unit_size(units["pmos_cascode"], 1, 1)
    for device in hand.ROLES["nmos_cascode"]:
        sizes[device] = unit_size(units["nmos_cascode"], 1, 1)
    return sizes


def footprint(sizes):
    return sum((size.width + FOOTPRINT_GROWTH_UM) * (size.length + FOOTPRINT_GROWTH_UM) * size.units
               for size in sizes.values())


def gate_area(sizes):
    return sum(size.area for size in sizes.values())


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def gm_margins(laws, sizes, ib, vcm_dc, gm_min, gm_max):
    values = []
    for corner, temp in hand.CONDITIONS:
        quad = hand.quad_of(laws, sizes, corner, temp, ib, vcm_dc)
        values.append(quad.gm(ib) * GM_BLOCK_RATIO)
    return min(values) / gm_min - 1, 1 - max(values) / gm_max


def centre_ib(laws, sizes, vcm_dc, gm_min, gm_max):
    """I_B that gives equal Gm margins to both limits."""
    low, high = IB_RANGE
    for _ in range(40):
        middle = (low + high) / 2
        below, above = gm_margins(laws, sizes, middle, vcm_dc, gm_min, gm_max)
        if below < above:
            low = middle
        else:
            high = middle
    return round((low + high) / 2 / IB_STEP) * IB_STEP


def bias_drop(laws, sizes, ib, corner, temp):
    """Source-drain voltage of MB2 in triode under MB3, which is that of M5.

    MB2 has its gate at VBPC, one Vsg of MB3 below its drain, so
    I_B = beta2 (Vsd^2 / 2 + (Vsg3 - VT2) Vsd) with Vsg3 taken at the
    cascode's source-bulk bias.
    """
    mirror = laws["pmos_mirror", corner, temp]
    cascode = laws["pmos_cascode", corner, temp]
    beta2 = mirror.beta * sizes["MB2"].aspect
    linear = cascode.vgs(ib / sizes["MB3"].aspect) - mirror.vt
    return -linear + math.sqrt(linear * linear + 2 * ib / beta2)


def choose_bias_width(laws, sizes, ib, peak_room):
    """Widest MB2 (least drop, most output swing) that keeps M5 saturated at 2.5 Ia."""
    for width in reversed(BIAS_WIDTHS):
        trial = dict(sizes)
        trial["MB2"] = trial["MB4"] = hand.Size(width, sizes["MB2"].length, 1, 1)
        if all(bias_drop(laws, trial, ib, corner, temp) >= need + VSD_ROOM_V
               for (corner, temp), need in peak_room.items()):
            return trial
    raise SizingError("no MB2 width keeps the PMOS mirrors saturated at 2.5 Ia")


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def output_edges(laws, sizes, ib, vdd, vcm, corner, temp):
    """OUT compliance: low edge at N12 + Vov(MC12), high edge at P9 - Vov(MC9)."""
    quad = hand.quad_of(laws, sizes, corner, temp, ib, vcm)
    ia = quad.currents(ib, 0.0)[0]
    nmos = laws["nmos_mirror", corner, temp]
    ncasc = laws["nmos_cascode", corner, temp]
    pcasc = laws["pmos_cascode", corner, temp]
    vgs13 = nmos.vgs(ia / sizes["M13"].aspect)
    low = vgs13 + ncasc.saturation(ia / sizes["MC12"].aspect)
    high = vdd - bias_drop(laws, sizes, ib, corner, temp) - pcasc.saturation(ia / sizes["MC9"].aspect)
    return low, high


def evaluate(laws, sizes, mismatch, ib, vdd, peak, modes):
    rows = {}
    for corner, temp in hand.CONDITIONS:
        figure = hand.figures(laws, sizes, mismatch, ib, vdd, peak, modes["vcm_full"][0],
                              modes["vcm"][0], corner, temp)
        figure.out_low, figure.out_high = output_edges(laws, sizes, ib, vdd, modes["vcm"][0],
                                                       corner, temp)
        figure.vsd = bias_drop(laws, sizes, ib, corner, temp)
        rows[corner, temp] = figure
    return rows


def problems(rows, sizes, limits, gm_low, gm_high):
    found = []
    worst_offset = max(row.offset_mv for row in rows.values()) * 1e3
    if worst_offset > OFFSET_TARGET_MV:
        found.append(f"offset sigma {worst_offset:.2f} mV above {OFFSET_TARGET_MV} mV")
    if min(gm_low, gm_high) < GM_MARGIN_MIN:
        found.append(f"Gm margin {min(gm_low, gm_high):.1%} below {GM_MARGIN_MIN:.1%}")
    span = min(row.cm_span for row in rows.values())
    if span < CM_SPAN_MIN_V:
        found.append(f"common-mode span {span:.2f} V below {CM_SPAN_MIN_V} V")
    thd = max(row.thd_db for row in rows.values())
    if thd > limits["thd"]["max"] - THD_ROOM_DB:
        found.append(f"THD {thd:.1f} dB above {limits['thd']['max'] - THD_ROOM_DB} dB")
    idd = max(row.idd for row in rows.values()) * 1e6
    if idd > limits["idd"]["max"]:
        found.append(f"supply current {idd:.1f} uA above {limits['idd']['max']} uA")
    area = AREA_FACTOR * footprint(sizes)
    if area > AREA_TARGET_UM2:
        found.append(f"expected block area {area:.0f} um2 above {AREA_TARGET_UM2} um2")
    out_low = max(row.out_low for row in rows.values())
    out_high = min(row.out_high for row in rows.values())
    range_low, range_high = out_range()
    if out_low > range_low - OUT_ROOM_V:
        found.append(f"OUT low edge {out_low:.2f} V above {range_low - OUT_ROOM_V:.2f} V")
    if out_high < range_high + OUT_ROOM_V:
        found.append(f"OUT high edge {out_high:.2f} V below {range_high + OUT_ROOM_V:.2f} V")
    return found


def quick_offset(laws, sizes, mismatch, ib, quads):
    return max(hand.offset(laws, sizes, mismatch, quads[corner, temp], ib, corner, temp)[0]
               for corner, temp in hand.CONDITIONS)


def size_block(units, laws, mismatch, limits, vdd, peak):
    """The candidate of least offset that meets every other target.

    Offset is the row with the least room in this block and area has the
    most, so candidates are tried in order of their offset estimate.
    """
    gm_min, gm_max = limits["gm"]["min"] * 1e-6, limits["gm"]["max"] * 1e-6
    first = candidate(units, 1, 1, 1, 1)
    first_ib = centre_ib(laws, first, FIRST_VCM, gm_min, gm_max)
    quads = {(corner, temp): hand.quad_of(laws, first, corner, temp, first_ib, FIRST_VCM)
             for corner, temp in hand.CONDITIONS}
    reasons = {}
    ranked = []
    for choice in itertools.product(NMOS_SERIES, NMOS_PARALLEL, PMOS_SERIES, PMOS_PARALLEL):
        sizes = candidate(units, *choice)
        if AREA_FACTOR * footprint(sizes) > AREA_TARGET_UM2:
            reasons["expected block area"] = reasons.get("expected block area", 0) + 1
            continue
        try:
            estimate = quick_offset(laws, sizes, mismatch, first_ib, quads)
        except hand.HandError as error:
            reasons[str(error)] = reasons.get(str(error), 0) + 1
            continue
        if estimate * 1e3 > OFFSET_TARGET_MV:
            reasons["offset sigma"] = reasons.get("offset sigma", 0) + 1
            continue
        ranked.append((estimate, footprint(sizes), choice))

    for _, _, choice in sorted(ranked):
        sizes = candidate(units, *choice)
        try:
            sizes = choose_bias_width(laws, sizes, first_ib, mirror_room(laws, sizes, first_ib, FIRST_VCM))
            edges = [output_edges(laws, sizes, first_ib, vdd, FIRST_VCM, corner, temp)
                     for corner, temp in hand.CONDITIONS]
            range_low, range_high = out_range()
            if (max(low for low, _ in edges) > range_low - OUT_ROOM_V
                    or min(high for _, high in edges) < range_high + OUT_ROOM_V):
                reasons["OUT edges"] = reasons.get("OUT edges", 0) + 1
                continue
            ib = first_ib
            for _ in range(2):
                sizes = choose_bias_width(laws, sizes, ib, mirror_room(laws, sizes, ib, FIRST_VCM))
                modes = bench_common_modes(laws, sizes, ib, vdd, peak)
                ib = centre_ib(laws, sizes, modes["vcm_full"][0], gm_min, gm_max)
            sizes = choose_bias_width(laws, sizes, ib, mirror_room(laws, sizes, ib, modes["vcm"][0]))
            modes = bench_common_modes(laws, sizes, ib, vdd, peak)
            rows = evaluate(laws, sizes, mismatch, ib, vdd, peak, modes)
        except (hand.HandError, SizingError) as error:
            reasons[str(error)] = reasons.get(str(error), 0) + 1
            continue
        gm_low, gm_high = gm_margins(laws, sizes, ib, modes["vcm_full"][0], gm_min, gm_max)
        found = problems(rows, sizes, limits, gm_low, gm_high)
        for reason in found:
            key = " ".join(reason.split(" ")[:3])
            reasons[key] = reasons.get(key, 0) + 1
        if not found:
            return choice, sizes, ib, modes, rows, gm_low, gm_high
    listing = "\n".join(f"  {reason}: {count} candidates" for reason, count in sorted(reasons.items()))
    raise SizingError("no candidate meets every target; the targets missed were:\n" + listing)


def mirror_room(laws, sizes, ib, vcm):
    need = {}
    for corner, temp in hand.CONDITIONS:
        quad = hand.quad_of(laws, sizes, corner, temp, ib, vcm)
        ia = quad.currents(ib, 0.0)[0]
        need[corner, temp] = laws["pmos_mirror", corner, temp].saturation(2.5 * ia / sizes["M5"].aspect)
    return need


# ----------------------------------------------------------------------------
# Common modes of the benches
# ----------------------------------------------------------------------------

def centred_common_mode(laws, sizes, ib, vdd, peak_of):
    """Middle of the common-mode window that every condition shares."""
    lows, highs = [], []
    for corner, temp in hand.CONDITIONS:
        low, high = hand.common_mode(laws, sizes, ib, vdd, corner, temp, peak_of(corner, temp))
        lows.append(low)
        highs.append(high)
    return round((max(lows) + min(highs)) / 2, 2), max(lows), min(highs)


def bench_common_modes(laws, sizes, ib, vdd, peak):
    result = {}
    result["vcm"] = centred_common_mode(laws, sizes, ib, vdd, lambda corner, temp: peak)
    for name, scale in (("vcm_quarter", 0.25), ("vcm_half", 0.5), ("vcm_full", 1.0)):
        def vx_of(corner, temp, scale=scale):
            law = laws["quad", corner, temp]
            return math.sqrt(2 * ib * scale / (law.beta * sizes["M3"].aspect))
        result[name] = centred_common_mode(laws, sizes, ib * scale, vdd, vx_of)
    return result


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

HEADER = """\
* ----------------------------------------------------------------------------
* sizes.spice    sizes and bias of the transconductor
* ----------------------------------------------------------------------------
* Generated by python3 cells/transconductor/sizing.py (make sizing) from
* beta_vt.toml. Do not edit.
"""


def sizes_text(sizes, ib, modes):
    lines = [HEADER, "* bias in A, common modes in V",
             params.line([("ib", round(ib * 1e9) / 1e9)])]
    for name in ("vcm", "vcm_quarter", "vcm_half", "vcm_full"):
        lines.append(params.line([(name, modes[name][0])]))
    lines += ["", "* unit width and length in um, series stages, parallel units"]
    width = max(len(device) for device in sizes)
    for device, size in sizes.items():
        key = device.lower()
        pad = " " * (width - len(device))
        lines.append(f".param {key}_w{pad} = {params.format_value(size.width):<4} "
                     f"{key}_l{pad} = {params.format_value(size.length):<4} "
                     f"{key}_series{pad} = {size.series:<2} "
                     f"{key}_parallel{pad} = {size.parallel}")
    return "\n".join(lines) + "\n"


def fault_margins(rows, limits):
    """Best hand margin of the doubled-M3 fault on the gm row at 85 C (uA/V)
    and on the thd row at -40 C (dB), positive where the fault is caught."""
    hot = [row for (_, temp), row in rows.items() if temp == 85]
    cold = [row for (_, temp), row in rows.items() if temp == -40]
    if not hot or not cold:
        raise SizingError("the conditions hold no 85 C or no -40 C row")
    return (max(limits["gm"]["min"] - row.gm_fault * 1e6 for row in hot),
            max(row.thd_fault_db - limits["thd"]["max"] for row in cold))


def budget_table(rows, sizes, ib, modes, limits, gm_low, gm_high, peak):
    out = []
    gm_min, gm_max = limits["gm"]["min"], limits["gm"]["max"]
    out.append(f"I_B = {ib * 1e6:.3f} uA   Gm margins {gm_low:+.1%} to {gm_min} uA/V, "
               f"{gm_high:+.1%} to {gm_max} uA/V, with the block at {GM_BLOCK_RATIO} of the hand Gm")
    out.append("")
    out.append(f"{'condition':<11} {'Vx':>6} {'Gm':>6} {'window':>7} {'cm low':>7} {'cm high':>7} "
               f"{'span':>5} {'THD':>6} {'offset':>7} {'Idd':>5} {'OUT lo':>6} {'OUT hi':>6} "
               f"{'Gm M3x2':>7} {'THD M3x2':>8}")
    out.append(f"{'':<11} {'V':>6} {'uA/V':>6} {'V':>7} {'V':>7} {'V':>7} {'V':>5} {'dB':>6} "
               f"{'mV':>7} {'uA':>5} {'V':>6} {'V':>6} {'uA/V':>7} {'dB':>8}")
    for (corner, temp), row in rows.items():
        out.append(f"{corner} {temp:>4} C   {row.vx:6.3f} {row.gm * 1e6:6.2f} {row.window:7.3f} "
                   f"{row.cm_low:7.2f} {row.cm_high:7.2f} {row.cm_span:5.2f} {row.thd_db:6.1f} "
                   f"{row.offset_mv * 1e3:7.2f} {row.idd * 1e6:5.1f} {row.out_low:6.2f} "
                   f"{row.out_high:6.2f} {row.gm_fault * 1e6:7.2f} {row.thd_fault_db:8.1f}")
    out.append("")

    least = min(rows.values(), key=lambda row: row.vx)
    out.append(f"Vx least {least.vx:.3f} V at {least.corner} {least.temp} C, against the "
               f"{peak:.1f} V peak of the thd row")

    # fault catch margins (finding R2)
    gm_catch, thd_catch = fault_margins(rows, limits)
    out.append(f"M3 width doubled: best gm catch at 85 C {gm_catch:+.2f} uA/V below {gm_min} uA/V; "
               f"best THD catch at -40 C {thd_catch:+.1f} dB above {limits['thd']['max']} dB "
               f"(positive is caught)")

    # offset shares at the worst condition
    worst = max(rows.values(), key=lambda row: row.offset_mv)
    out.append(f"Offset sigma at {worst.corner} {worst.temp} C: {worst.offset_mv * 1e3:.2f} mV; "
               "share of the variance:")
    total = sum(worst.shares.values())
    for device, share in sorted(worst.shares.items(), key=lambda pair: -pair[1]):
        size = sizes[device]
        out.append(f"  {device:<5} {share / total:6.1%}  {math.sqrt(share) * 1e3:5.2f} mV  "
                   f"{size.series} x {size.parallel} of {params.format_value(size.width)}/"
                   f"{params.format_value(size.length)}")
    out.append("")
    out.append(f"Common mode: nominal {modes['vcm'][0]:.2f} V (window {modes['vcm'][1]:.2f} to "
               f"{modes['vcm'][2]:.2f} V at 0.3 V peak); dc bench {modes['vcm_quarter'][0]:.2f}, "
               f"{modes['vcm_half'][0]:.2f}, {modes['vcm_full'][0]:.2f} V at I_B/4, I_B/2, I_B")
    out.append(f"Gate area {gate_area(sizes):.0f} um2, unit footprint {footprint(sizes):.0f} um2, "
               f"expected block {AREA_FACTOR * footprint(sizes):.0f} um2 against {limits['area']['max']} um2, "
               f"{sum(size.units for size in sizes.values())} units")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(hand.TABLE))
    parser.add_argument("--output", default=str(hand.SIZES))
    args = parser.parse_args(argv)

    limits = read_limits()
    vdd, peak = read_nominal()
    try:
        units = read_units(args.table)
        laws = hand.read_laws(args.table)
        mismatch = hand.read_mismatch()
        _, sizes, ib, modes, rows, gm_low, gm_high = size_block(units, laws, mismatch, limits, vdd, peak)
    except SizingError as error:
        sys.exit(f"sizing failed: {error}")
    Path(args.output).write_text(sizes_text(sizes, ib, modes))
    sys.stdout.write(budget_table(rows, sizes, ib, modes, limits, gm_low, gm_high, peak))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
