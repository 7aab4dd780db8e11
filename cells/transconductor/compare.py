# ----------------------------------------------------------------------------
# compare.py    hand analysis against simulation of the block
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import ngspice, params  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hand = load("hand", HERE / "hand.py")
sys.path.insert(0, str(HERE / "benches"))
dc_post = load("dc_post", HERE / "benches" / "dc_post.py")

NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"
RUNS = ROOT / "build" / "compare"
GUARD_S = 300
WORKERS = 2
SCALES = [("quarter", 0.25, "vcm_quarter"), ("half", 0.5, "vcm_half"), ("full", 1.0, "vcm_full")]

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Each is well inside a factor of sqrt(2), which a wrong Vx or a wrong beta
# would give. Vgs3 is held in volts, because a sqrt(2) error in Vx moves it
# by about 0.25 V. The paper's Gm takes one square-law beta over a 100:1
# range of density, which is up to 15% high at I_B/4 in the cold. The hand
# window leaves out the mirror chains, whose gain near the end of the
# window widens both sides at ss 85 C, by up to 15%.

TOLERANCE = {
    "vgs3":         ("abs", 0.03),
    "vgs4":         ("abs", 0.03),
    "vx":           ("rel", 0.10),
    "gm_paper":     ("rel", 0.20),
    "gm":           ("rel", 0.03),
    "window":       ("rel", 0.20),
}


class CompareError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_text(name):
    return (HERE / "benches" / f"{name}.spice").read_text().replace("$ROOT", str(ROOT))


def header(title, corner, temp, netlist):
    return "\n".join([title, ".param vdd=3.3", f".lib {ngspice.corner_library()} mos_{corner}",
                      f".temp {temp}", Path(netlist).read_text()])


def op_deck(corner, temp, netlist):
    body = bench_text("op").split(".control")[0].split("\n", 1)[1]
    control = [".control", "op",
               "let vgs3 = v(inn) - v(xdut.s1)", "let vgs4 = v(inp) - v(xdut.s2)",
               "print vgs3", "print vgs4", ".endc", ".end"]
    return header(f"op of M3 and M4 at {corner} {temp} C", corner, temp, netlist) + "\n" \
        + body + "\n".join(control) + "\n"


def dc_deck(corner, temp, netlist):
    body = bench_text("dc").split("\n", 1)[1]
    return header(f"dc transfer at {corner} {temp} C", corner, temp, netlist) + "\n" + body


def simulate(corner, temp, netlist, folder):
    folder = Path(folder) / f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}"
    op = ngspice.run(op_deck(corner, temp, netlist), folder / "op", ["vgs3", "vgs4"], GUARD_S,
                     name="op")
    dc = ngspice.run(dc_deck(corner, temp, netlist), folder / "dc",
                     ["gm_quarter_uav", "gm_half_uav", "gm_uav"], GUARD_S, name="dc")
    sweep, current = dc_post.read_sweep(folder / "dc" / dc_post.SWEEP, dc_post.HEADER)
    window = dc_post.window(sweep, current, hand.BAND)
    return {"vgs3": op["vgs3"], "vgs4": op["vgs4"],
            "gm_quarter": dc["gm_quarter_uav"] * 1e-6, "gm_half": dc["gm_half_uav"] * 1e-6,
            "gm_full": dc["gm_uav"] * 1e-6, "window": window}


# ----------------------------------------------------------------------------
# Hand values of one condition
# ----------------------------------------------------------------------------

def hand_values(laws, sizes, values, corner, temp):
    ib = values["ib"]
    result = {}
    nominal = hand.quad_of(laws, sizes, corner, temp, ib, values["vcm"])
    result["vgs3"] = nominal.vgs3(ib)
    result["vgs4"] = nominal.vgs4(ib)
    result["vt"] = nominal.law.vt
    result["vx"] = math.sqrt(2 * ib / (nominal.law.beta * sizes["M3"].aspect))
    for name, scale, mode in SCALES:
        quad = hand.quad_of(laws, sizes, corner, temp, ib * scale, values[mode])
        result[f"gm_{name}"] = quad.gm(ib * scale)
        beta = quad.law.beta
        result[f"gm_paper_{name}"] = 2 * beta * sizes["M1"].aspect * math.sqrt(
            2 * ib * scale / (beta * sizes["M3"].aspect))
    full = hand.quad_of(laws, sizes, corner, temp, ib, values["vcm_full"])
    result["window"] = hand.window(full, ib)
    result["window_paper"] = 2 * math.sqrt(2 * ib / (full.law.beta * sizes["M3"].aspect))
    return result


def misses(hand_row, sim_row):
    """Quantities outside their tolerance, as (name, hand, simulated)."""
    pairs = [("vgs3", hand_row["vgs3"], sim_row["vgs3"]),
             ("vgs4", hand_row["vgs4"], sim_row["vgs4"]),
             ("vx", hand_row["vx"], sim_row["vgs3"] - hand_row["vt"]),
             ("window", hand_row["window"], sim_row["window"])]
    for name, _, _ in SCALES:
        pairs.append(("gm", hand_row[f"gm_{name}"], sim_row[f"gm_{name}"]))
        pairs.append(("gm_paper", hand_row[f"gm_paper_{name}"], sim_row[f"gm_{name}"]))
    found = []
    for name, expected, simulated in pairs:
        kind, limit = TOLERANCE[name]
        if not (math.isfinite(expected) and math.isfinite(simulated)):
            raise CompareError(f"{name}: not a number")
        error = abs(expected - simulated) if kind == "abs" else abs(expected / simulated - 1)
        if error > limit:
            found.append((name, expected, simulated))
    return found


# ----------------------------------------------------------------------------
# Whole comparison
# ----------------------------------------------------------------------------

def compare(netlist=NETLIST, folder=RUNS, conditions=hand.CONDITIONS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CompareError(f"netlist missing: {netlist} (make netlist)")
    values, sizes = hand.read_sizes()
    laws = hand.read_laws()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {condition: pool.submit(simulate, *condition, netlist, folder)
                   for condition in conditions}
        simulated = {condition: future.result() for condition, future in futures.items()}
    rows = []
    for corner, temp in conditions:
        expected = hand_values(laws, sizes, values, corner, temp)
        rows.append((corner, temp, expected, simulated[corner, temp],
                     misses(expected, simulated[corner, temp])))
    return rows


def table(rows):
    lines = [f"{'condition':<10} {'Vgs3 hand':>9} {'sim':>6} {'Vx eq3':>7} {'sim':>6} "
             f"{'Gm I_B/4':>8} {'sim':>6} {'Gm I_B/2':>8} {'sim':>6} {'Gm I_B':>7} {'sim':>6} "
             f"{'eq2':>6} {'window':>7} {'sim':>6} {'2 Vx':>6}"]
    for corner, temp, expected, simulated, _ in rows:
        lines.append(
            f"{corner} {temp:>4} C  {expected['vgs3']:9.3f} {simulated['vgs3']:6.3f} "
            f"{expected['vx']:7.3f} {simulated['vgs3'] - expected['vt']:6.3f} "
            f"{expected['gm_quarter'] * 1e6:8.2f} {simulated['gm_quarter'] * 1e6:6.2f} "
            f"{expected['gm_half'] * 1e6:8.2f} {simulated['gm_half'] * 1e6:6.2f} "
            f"{expected['gm_full'] * 1e6:7.2f} {simulated['gm_full'] * 1e6:6.2f} "
            f"{expected['gm_paper_full'] * 1e6:6.2f} "
            f"{expected['window']:7.3f} {simulated['window']:6.3f} {expected['window_paper']:6.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the hand analysis with simulation.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--folder", default=str(RUNS))
    args = parser.parse_args(argv)
    rows = compare(args.netlist, args.folder)
    sys.stdout.write(table(rows))
    found = [(corner, temp, miss) for corner, temp, _, _, row_misses in rows for miss in row_misses]
    for corner, temp, (name, expected, simulated) in found:
        print(f"outside tolerance: {name} at {corner} {temp} C, hand {expected:.4g}, "
              f"simulated {simulated:.4g}")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, ngspice.SimulationError, hand.HandError, params.ParamError,
            OSError) as error:
        sys.exit(f"compare: {error}")
