# ----------------------------------------------------------------------------
# test_nmos_groups_hand.py    NMOS group benches against Pelgrom, second decks and faults
# ----------------------------------------------------------------------------
import itertools
import math
import re
import statistics
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import NOMINAL, printed, run_post_script, schematic_deck, sizes, with_root
from harlin import netlist, ngspice

ROOT    = Path(__file__).resolve().parents[1]
CELL    = ROOT / "cells" / "transconductor"
BENCHES = ROOT / "cells" / "primitives" / "benches"
sys.path.insert(0, str(CELL))
sys.path.insert(0, str(BENCHES))

import hand       # noqa: E402
import nmos_post  # noqa: E402

with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}


@dataclass(frozen=True)
class Group:
    cell: str
    devices: tuple
    ports: tuple
    reference: str
    drains: dict         # leg ratio: port of its drain


GROUPS = {
    "sinks": Group("bias_sinks", ("M17", "M15", "M16", "MB1"), ("VSS", "IBIAS", "S1", "S2", "VBPC"),
                   "IBIAS", {"m15": "S1", "m16": "S2", "mb1": "VBPC"}),
    "s1":    Group("s1_copy", ("M10", "M11"), ("VSS", "D10", "S1"),
                   "D10", {"m11": "S1"}),
    "s2":    Group("s2_copy", ("M13", "M14", "M12", "MC12"), ("VSS", "OUT", "D13", "S2", "VBNC"),
                   "D13", {"m14": "S2", "m12": "OUT"}),
}
RATIOS  = {"sinks": ("m15", "m16", "m16_m15", "mb1"), "s1": ("m11",), "s2": ("m14", "m12")}
COPIES  = ("M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "MB1")
SAMPLES = 40
TEMP    = 27
VOUT    = NOMINAL["bias"]["vout_v"]

# Drain shifts of the second comparison. The legs of the sinks and of s1
# sit 0.5 V below their reference, except S2 of the sinks, which sits 0.25 V
# below so that M16 and M15 differ. The s2 bench shifts S2 and OUT together,
# and shifts them up, because 0.5 V down would take OUT below the 1.2 to
# 2.7 V range of the rout row.
SHIFT_V     = {"sinks": -0.5, "s1": -0.5, "s2": 0.5}
SHIFT_EDITS = {"sinks": [("v16   S2    T16   {shift}\n", "v16   S2    T16   {shift / 2}\n")]}
SHIFT_SHARE = {"sinks": {"S2": 0.5}}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def group_cell(schematic, bench, folder):
    """A group cell built from the block's schematic netlist by harlin.netlist."""
    group = GROUPS[bench]
    block = netlist.read_subcircuit(schematic, "transconductor")
    _, instances, ports = netlist.group(block, group.devices)
    assert tuple(ports) == group.ports
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{group.cell}.spice"
    path.write_text(netlist.spice_text(group.cell, ports, instances, str(schematic)))
    return path


def bench_body(bench, shift=None, edits=()):
    text = with_root((BENCHES / f"{bench}.spice").read_text())
    if shift is not None:
        edits = [(".param shift = 0\n", f".param shift = {shift}\n"), *edits]
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times in {bench}.spice"
        text = text.replace(old, new)
    return text.split("\n", 1)[1]


def run_bench(bench, cell, folder, seed=None, shift=None, edits=()):
    """The bench and its post in one folder, as sign-off runs them."""
    body = bench_body(bench, shift, edits)
    corner = "tt"
    if seed is not None:
        body, corner = f".option seed={seed}\n{body}", "tt_mismatch"

    # A worker folder is used again for its next sample, so the last sample's
    # output is removed first to keep a run without output from passing.
    outputs = nmos_post.BENCHES[bench]
    for name in (outputs.point, outputs.sweep):
        (Path(folder) / name).unlink(missing_ok=True)

    ngspice.run(schematic_deck(bench, cell, TEMP, body=body, corner=corner), folder, [], 120,
                name=bench)
    result = run_post_script(f"{bench}_post.py", folder, benches=BENCHES)
    figures = printed(result)
    return figures, nmos_post.read_point(Path(folder) / outputs.point, outputs.vectors)


# ----------------------------------------------------------------------------
# Decks against the block
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", list(GROUPS))
def test_deck_ports_are_those_of_the_grouping(tmp_path, schematic_netlist, bench):
    group = GROUPS[bench]
    group_cell(schematic_netlist, bench, tmp_path)
    text = (BENCHES / f"{bench}.spice").read_text()
    instance = re.search(rf"^Xdut\s+(.*)\s+{group.cell}\s*$", text, re.MULTILINE)
    assert instance and tuple(instance.group(1).split()) == group.ports


def deck_devices(text, device):
    """Units of DEVICE in a deck, as (nodes, width, length parameters)."""
    pattern = (rf"^X{device}[A-Z]?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_nmos\s+"
               r"w=\{(\w+) \* 1e-6\} l=\{(\w+) \* 1e-6\} ng=1 m=1$")
    return [(match[:4], match[4], match[5]) for match in re.findall(pattern, text, re.MULTILINE)]


def test_bias_devices_are_the_blocks(schematic_netlist):
    """MB6 on MB7 makes VBNC from I_B in the block, MB7 a stack of
    mb7_series units, and the s2 deck draws them from the same sizes."""
    block = netlist.read_subcircuit(schematic_netlist, "transconductor")
    stacks, _, _ = netlist.group(block, ["MB6", "MB7"])
    text = (BENCHES / "s2.spice").read_text()
    for stack in stacks:
        name = stack.name.lower()
        w, l, series, parallel = sizes(f"{name}_w", f"{name}_l", f"{name}_series", f"{name}_parallel")
        assert (stack.w, stack.l, stack.series, stack.parallel) == (w, l, series, parallel)
        assert parallel == 1
        units = deck_devices(text, stack.name)
        assert len(units) == series, (stack.name, units)
        assert all((width, length) == (f"{name}_w", f"{name}_l") for _, width, length in units)
        low = stack.source
        for index, (nodes, _, _) in enumerate(units):
            drain, gate, source, bulk = nodes
            assert (gate, source, bulk) == (stack.gate, low, stack.bulk), nodes
            assert (drain == stack.drain) == (index == series - 1), nodes
            low = drain
    assert re.search(r"^ibc\s+VDD\s+VBNC\s+\{ib\}$", text, re.MULTILINE)


@pytest.mark.parametrize("bench, sources", [("sinks", 1), ("s1", 1), ("s2", 2)])
def test_deck_states_no_size_or_bias(bench, sources):
    text = (BENCHES / f"{bench}.spice").read_text()
    body = text.split(".control")[0]
    devices = [line for line in body.splitlines()
               if line.startswith("X") and not line.startswith("Xdut")]
    for line in devices:
        match = re.search(r"w=\{(\w+) \* 1e-6\} l=\{(\w+) \* 1e-6\}", line)
        assert match, line
        sizes(*match.groups())
    assert re.findall(r"^i\w+\s+\S+\s+\S+\s+(\S+)$", body, re.MULTILINE) == ["{ib}"] * sources
    supplies = re.findall(r"^v\w+\s+\S+\s+\S+\s+(.+?)\s*$", body, re.MULTILINE)
    assert all(value == "0" or value.startswith("{") for value in supplies), supplies
    assert re.search(r"^\.param shift = 0$", body, re.MULTILINE)
    if bench == "s2":
        assert float(re.search(r"^\.param vout = (\S+)$", body, re.MULTILINE).group(1)) == VOUT


# ----------------------------------------------------------------------------
# Ratio sigma against Pelgrom
# ----------------------------------------------------------------------------

def pelgrom_ratio_sigma():
    """Sigma of the current ratio of two NMOS copy devices at tt 27 C.

    Each stage of p parallel units has the unit's sigma over sqrt(p), and
    the stages of a series stack are weighted as hand.stack_weights gives.
    A ratio of two devices has sqrt(2) of one device's sigma.
    """
    mismatch = hand.read_mismatch()
    width, length, series, parallel, ib = sizes("m17_w", "m17_l", "m17_series", "m17_parallel", "ib")
    _, block = hand.read_sizes()
    for device in COPIES:
        name = device.lower()
        assert sizes(f"{name}_w", f"{name}_l", f"{name}_series", f"{name}_parallel") == \
            [width, length, series, parallel]
        assert hand.ROLE_OF[device] == hand.ROLE_OF["M17"]

    weighting = math.sqrt(sum(weight ** 2 for weight in hand.stack_weights(int(series))) / parallel)
    sigma_vt = mismatch["nmos", "delvto"] / math.sqrt(width * length) * weighting
    sigma_beta = mismatch["nmos", "factuo"] / math.sqrt(width * length) * weighting
    for device in COPIES:
        assert sigma_vt == pytest.approx(hand.sigma_vt(mismatch, device, block[device]), rel=1e-9)
        assert sigma_beta == pytest.approx(hand.sigma_beta(mismatch, device, block[device]), rel=1e-9)

    law = hand.read_laws()[hand.ROLE_OF["M17"], "tt", TEMP]
    gm_over_id = law.gm_over_id(ib / block["M17"].aspect)
    return math.sqrt(2) * math.hypot(gm_over_id * sigma_vt, sigma_beta)


def sample_sigmas(bench, cell, folder):
    """Sigma of each ratio of a bench over 40 fixed-seed samples at tt 27 C,
    two workers each in its own folder."""
    workers = threading.local()
    numbers = itertools.count(1)

    def one(seed):
        if not hasattr(workers, "folder"):
            workers.folder = folder / f"worker_{next(numbers)}"
        figures, _ = run_bench(bench, cell, workers.folder, seed=seed)
        return [figures[f"{ratio}_error_pct"] / 100 for ratio in RATIOS[bench]]

    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = list(pool.map(one, range(1, SAMPLES + 1)))
    errors = list(zip(*samples))
    assert all(len(set(ratio)) == SAMPLES for ratio in errors)
    return {ratio: statistics.stdev(values) for ratio, values in zip(RATIOS[bench], errors)}


@pytest.mark.parametrize("bench", list(GROUPS))
def test_ratio_sigma_against_pelgrom(tmp_path, schematic_netlist, bench):
    """40 fixed-seed samples of each bench at tt 27 C against the Pelgrom value.

    One ratio's sigma from 40 samples spreads by 11% at one sigma, so each
    is held within 40%. The ratios of a cell pooled are held within 25%,
    although they share devices and spread by more than independent ratios
    would. A factor of 2 either way falls outside both.
    """
    cell = group_cell(schematic_netlist, bench, tmp_path / "cell")
    sigmas = sample_sigmas(bench, cell, tmp_path)
    expected = pelgrom_ratio_sigma()
    pooled = math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()) / len(sigmas))
    assert pooled == pytest.approx(expected, rel=0.25), (sigmas, expected)
    for sigma in sigmas.values():
        assert sigma == pytest.approx(expected, rel=0.4), (sigmas, expected)
        assert not 2 * sigma == pytest.approx(expected, rel=0.4)
        assert not sigma / 2 == pytest.approx(expected, rel=0.4)


# ----------------------------------------------------------------------------
# Systematic error against a second deck
# ----------------------------------------------------------------------------

def bias_lines(ib):
    """VBNC from I_B through MB6 on a stack of MB7 units."""
    mb6_w, mb6_l, mb7_w, mb7_l, series = sizes("mb6_w", "mb6_l", "mb7_w", "mb7_l", "mb7_series")
    nets = ["VSS", *(f"B{stage}" for stage in range(1, int(series))), "VBM"]
    lines = [f"xcasc VBNC VBNC VBM VSS sg13_hv_nmos w={mb6_w:g}u l={mb6_l:g}u ng=1 m=1"]
    lines += [f"xbias{stage} {high} VBM {low} VSS sg13_hv_nmos w={mb7_w:g}u l={mb7_l:g}u ng=1 m=1"
              for stage, (low, high) in enumerate(zip(nets, nets[1:]), start=1)]
    lines.append(f"icasc 0 VBNC {ib!r}")
    return "\n".join(lines)


def second_deck(bench, cell, holds):
    """Each leg held by a plain source at the given drain voltage, the
    reference fed the ideal I_B, and the error worked out in ngspice."""
    group = GROUPS[bench]
    ib, = sizes("ib")
    lines = [f"Xdut {' '.join(group.ports)} {group.cell}",
             "vss VSS 0 0",
             f"iref 0 {group.reference} {ib!r}"]
    lines += [f"vhold{port} {port} 0 {voltage!r}" for port, voltage in holds.items()]
    if bench == "s2":
        lines.append(bias_lines(ib))
    checks = [f"let {ratio}_check = (-i(vhold{port}) / {ib!r} - 1) * 100"
              for ratio, port in group.drains.items()]
    if bench == "sinks":
        checks.append("let m16_m15_check = (i(vholdS2) / i(vholdS1) - 1) * 100")
    names = " ".join(f"{ratio}_check" for ratio in RATIOS[bench])
    body = "\n".join([*lines, ".control", "option reltol=1e-6 abstol=1e-15", "op", *checks,
                      f"print {names}", ".endc", ".end", ""])
    return schematic_deck(f"{bench} check", cell, TEMP, body=body)


def holds_of(bench, values, shift):
    """Drain voltage of each leg, from the bench's reference and the shift."""
    reference = values[f"{GROUPS[bench].reference.lower()}_v"]
    share = SHIFT_SHARE.get(bench, {})
    return {port: VOUT + shift if port == "OUT" else reference + shift * share.get(port, 1.0)
            for port in GROUPS[bench].drains.values()}


@pytest.mark.parametrize("bench", list(GROUPS))
def test_systematic_error_against_a_second_deck(tmp_path, schematic_netlist, bench):
    """At equal drains every error but M12's is under 1e-6 %, so the decks
    are also run with the legs' drains shifted. The legs then carry 0.09% to
    0.25% more or less through their output resistance, and M12 about
    1.6e-4 % through its cascode, which a factor of 2 or a ratio taken the
    wrong way round would miss by its own size."""
    cell = group_cell(schematic_netlist, bench, tmp_path / "cell")
    shift = SHIFT_V[bench]
    runs = [(0.0, *run_bench(bench, cell, tmp_path / "equal")),
            (shift, *run_bench(bench, cell, tmp_path / "shifted", shift=shift,
                               edits=SHIFT_EDITS.get(bench, ())))]

    for step, (shift_v, figures, values) in enumerate(runs):
        holds = holds_of(bench, values, shift_v)
        for port, voltage in holds.items():
            assert values[f"{port.lower()}_v"] == pytest.approx(voltage, abs=1e-9), port
        names = [f"{ratio}_check" for ratio in RATIOS[bench]]
        check = ngspice.run(second_deck(bench, cell, holds), tmp_path / f"check_{step}", names,
                            120, name="check")
        for ratio in RATIOS[bench]:
            ours, second = figures[f"{ratio}_error_pct"], check[f"{ratio}_check"]
            if shift_v == 0 and ratio != "m12":
                assert abs(ours) < 1e-6 and abs(second) < 1e-6, (ratio, ours, second)
                assert ours == pytest.approx(second, abs=1e-7)
            else:
                assert abs(second) > 1e-4, (ratio, second)
                assert ours == pytest.approx(second, rel=1e-3), (ratio, ours, second)


def test_m12_error_comes_from_n12(tmp_path, schematic_netlist):
    """At equal drains M12 alone reads about -1.8e-4 %, because MC12 holds
    N12 a little below D13. M14 with its drain held at the bench's N12
    carries M12's current."""
    cell = group_cell(schematic_netlist, "s2", tmp_path / "cell")
    figures, values = run_bench("s2", cell, tmp_path / "equal")
    assert -3e-4 < figures["m12_error_pct"] < -1e-4
    assert figures["n12_d13_mv"] == pytest.approx((values["n12_v"] - values["d13_v"]) * 1e3)
    assert figures["n12_d13_mv"] < 0
    check = ngspice.run(second_deck("s2", cell, {"S2": values["n12_v"], "OUT": VOUT}),
                        tmp_path / "check", ["m14_check"], 120, name="check")
    assert check["m14_check"] == pytest.approx(figures["m12_error_pct"], rel=1e-2)


# ----------------------------------------------------------------------------
# Faults that the rows must catch
# ----------------------------------------------------------------------------

def faulty_cell(schematic, bench, folder, old, new, count):
    cell = group_cell(schematic, bench, folder)
    text = cell.read_text()
    assert text.count(old) == count, f"{old!r} appears {text.count(old)} times"
    cell.write_text(text.replace(old, new))
    return cell


def test_shorted_m11_unit_fails_the_error_row(tmp_path, schematic_netlist):
    """Unit B of M11 with its drain joined to its source, so that M11 is
    three stages of four."""
    cell = faulty_cell(schematic_netlist, "s1", tmp_path / "cell", " M11_2 ", " M11_1 ", 2)
    figures, _ = run_bench("s1", cell, tmp_path / "run")
    assert figures["m11_error_pct"] > ROWS["m11_error"]["max"]


def test_shorted_m16_unit_fails_the_error_rows(tmp_path, schematic_netlist):
    cell = faulty_cell(schematic_netlist, "sinks", tmp_path / "cell", " M16_2 ", " M16_1 ", 2)
    figures, _ = run_bench("sinks", cell, tmp_path / "run")
    assert figures["m16_error_pct"] > ROWS["m16_error"]["max"]
    assert figures["m16_m15_error_pct"] > ROWS["m16_m15_error"]["max"]
    assert ROWS["m15_error"]["min"] < figures["m15_error_pct"] < ROWS["m15_error"]["max"]


def test_bypassed_cascode_fails_the_rout_row(tmp_path, schematic_netlist):
    """M12's drain stage wired to OUT, so that MC12 carries no current."""
    cell = faulty_cell(schematic_netlist, "s2", tmp_path / "cell", " N12 D13 M12_3 ",
                       " OUT D13 M12_3 ", 1)
    figures, _ = run_bench("s2", cell, tmp_path / "run")
    assert figures["rout_mohm"] < ROWS["m12_rout"]["min"]
    assert figures["m12_error_pct"] > ROWS["m12_error"]["max"]


def test_quarter_area_fails_the_sigma_row(tmp_path, schematic_netlist):
    """Units of 4/5 instead of 8/10 keep the ratio and double its sigma, to
    0.65% at tt 27 C in the hand analysis."""
    cell = faulty_cell(schematic_netlist, "s1", tmp_path / "cell", "w=8u l=10u", "w=4u l=5u", 8)
    nominal, _ = run_bench("s1", cell, tmp_path / "run")
    row = ROWS["m11_error"]
    assert row["min"] < nominal["m11_error_pct"] < row["max"]
    assert 2 * pelgrom_ratio_sigma() * 100 > ROWS["m11_sigma"]["max"]
    sigma = sample_sigmas("s1", cell, tmp_path)["m11"] * 100
    assert sigma > ROWS["m11_sigma"]["max"]
