# ----------------------------------------------------------------------------
# test_mirror_hand.py    mirror bench against Pelgrom, a second deck and faults
# ----------------------------------------------------------------------------
import math
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import NOMINAL, printed, run_post_script, sizes, with_root
from harlin import netlist, ngspice

ROOT    = Path(__file__).resolve().parents[1]
CELL    = ROOT / "cells" / "transconductor"
BENCHES = ROOT / "cells" / "primitives" / "benches"
DECK    = BENCHES / "mirror.spice"
sys.path.insert(0, str(CELL))
sys.path.insert(0, str(BENCHES))

import hand         # noqa: E402
import mirror_post  # noqa: E402

with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}

DEVICES = ["M5", "M6", "M7", "M8", "M9", "MC5", "MC6", "MC7", "MC8", "MC9"]
PORTS   = ["VDD", "OUT", "D1", "D10", "D13", "D2", "VBPC"]
LEGS    = ("m7", "m9", "m8")
SAMPLES = 40
TEMP    = 27
SHIFT_V = -1.0


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def mirror_cell(schematic, folder):
    """pmos_mirror grouped from the block's schematic netlist by harlin.netlist."""
    block = netlist.read_subcircuit(schematic, "transconductor")
    _, instances, ports = netlist.group(block, DEVICES)
    assert ports == PORTS
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pmos_mirror.spice"
    path.write_text(netlist.spice_text("pmos_mirror", ports, instances, str(schematic)))
    return path


def header(title, cell, section="mos_tt", seed=None):
    lines = [title, f".param vdd={NOMINAL['bias']['vdd_v']:g}",
             f".lib {ngspice.corner_library()} {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {TEMP}", f".include {cell}", ""]
    return "\n".join(lines)


def bench_body(shift=None):
    text = with_root(DECK.read_text())
    if shift is not None:
        changed = text.replace(".param shift = 0\n", f".param shift = {shift}\n")
        assert changed != text, "the deck has no drain shift of 0"
        text = changed
    return text.split("\n", 1)[1]


def run_bench(cell, folder, section="mos_tt", seed=None, shift=None):
    """The bench and its post in one folder, as signoff runs them."""
    ngspice.run(header("mirror", cell, section, seed) + bench_body(shift), folder, [], 120,
                name="mirror")
    result = run_post_script("mirror_post.py", folder, benches=BENCHES)
    figures = printed(result)
    return figures, mirror_post.read_point(Path(folder) / mirror_post.POINT)


# ----------------------------------------------------------------------------
# Deck against the block
# ----------------------------------------------------------------------------

def test_deck_ports_are_those_of_the_grouping(tmp_path, schematic_netlist):
    mirror_cell(schematic_netlist, tmp_path)
    instance = re.search(r"^Xdut\s+(.*)\s+pmos_mirror\s*$", DECK.read_text(), re.MULTILINE)
    assert instance and instance.group(1).split() == PORTS


def test_bias_devices_are_the_blocks(schematic_netlist):
    """MB2 and MB3 make VBPC from I_B in the block, one unit each, and the
    deck draws them as one unit each from the same sizes."""
    block = netlist.read_subcircuit(schematic_netlist, "transconductor")
    stacks, _, _ = netlist.group(block, ["MB2", "MB3"])
    text = DECK.read_text()
    for stack in stacks:
        name = stack.name.lower()
        w, l, series, parallel = sizes(f"{name}_w", f"{name}_l", f"{name}_series", f"{name}_parallel")
        assert (series, parallel) == (1, 1) == (stack.series, stack.parallel)
        assert (stack.w, stack.l) == (w, l)
        nodes = " +".join([stack.drain, stack.gate, stack.source, stack.bulk])
        pattern = (rf"^X{stack.name}\s+{nodes}\s+{stack.model}\s+"
                   rf"w=\{{{name}_w \* 1e-6\}} l=\{{{name}_l \* 1e-6\}} ng=1 m=1$")
        assert re.search(pattern, text, re.MULTILINE), pattern
    assert re.search(r"^ibc\s+VBPC\s+0\s+\{ib\}$", text, re.MULTILINE)


def test_deck_states_no_size_or_bias():
    body = DECK.read_text().split(".control")[0]
    devices = [line for line in body.splitlines() if line.startswith("X")]
    assert all(re.search(r"w=\{\w+ \* 1e-6\} l=\{\w+ \* 1e-6\}", line) for line in devices[1:])
    assert re.findall(r"^i\w+\s+\S+\s+\S+\s+(\S+)$", body, re.MULTILINE) == ["{ib}"] * 3


# ----------------------------------------------------------------------------
# Ratio sigma against Pelgrom
# ----------------------------------------------------------------------------

def pelgrom_ratio_sigma():
    """Sigma of the current ratio of two mirror devices at tt 27 C.

    Each stage of p parallel units has the unit's sigma over sqrt(p), and a
    series stack weighs its stages by hand.stack_weights. A ratio of two
    devices has sqrt(2) of one device's sigma.
    """
    mismatch = hand.read_mismatch()
    width, length, series, parallel, ib = sizes("m5_w", "m5_l", "m5_series", "m5_parallel", "ib")
    for device in ("m6", "m7", "m8", "m9"):
        assert sizes(f"{device}_w", f"{device}_l", f"{device}_series", f"{device}_parallel") == \
            [width, length, series, parallel]
    weighting = math.sqrt(sum(weight ** 2 for weight in hand.stack_weights(int(series))) / parallel)
    sigma_vt = mismatch["pmos", "delvto"] / math.sqrt(width * length) * weighting
    sigma_beta = mismatch["pmos", "factuo"] / math.sqrt(width * length) * weighting

    _, block = hand.read_sizes()
    assert sigma_vt == pytest.approx(hand.sigma_vt(mismatch, "M5", block["M5"]), rel=1e-9)
    assert sigma_beta == pytest.approx(hand.sigma_beta(mismatch, "M5", block["M5"]), rel=1e-9)

    law = hand.read_laws()["pmos_mirror", "tt", TEMP]
    gm_over_id = law.gm_over_id(ib / block["M5"].aspect)
    return math.sqrt(2) * math.hypot(gm_over_id * sigma_vt, sigma_beta)


def sample_sigmas(cell, folder):
    """Sigma of each leg's ratio over 40 fixed-seed samples at tt 27 C."""
    def one(seed):
        figures, _ = run_bench(cell, folder / f"sample_{seed:03d}", "mos_tt_mismatch", seed)
        return [figures[f"{leg}_error_pct"] / 100 for leg in LEGS]

    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = list(pool.map(one, range(1, SAMPLES + 1)))
    errors = list(zip(*samples))
    assert all(len(set(leg)) == SAMPLES for leg in errors)
    return [statistics.stdev(leg) for leg in errors]


def test_ratio_sigma_against_pelgrom(tmp_path, schematic_netlist):
    """40 fixed-seed samples of the bench at tt 27 C against the Pelgrom value.

    One leg's sigma from 40 samples spreads by 11% at one sigma, so each leg
    is held within 40%. The three legs pooled (M7 and M9 share M5) spread by
    about 8%, and are held within 25%. A factor of 2 either way falls
    outside both.
    """
    sigmas = sample_sigmas(mirror_cell(schematic_netlist, tmp_path / "cell"), tmp_path)
    expected = pelgrom_ratio_sigma()
    pooled = math.sqrt(sum(sigma ** 2 for sigma in sigmas) / len(sigmas))
    assert pooled == pytest.approx(expected, rel=0.25), (sigmas, expected)
    for sigma in sigmas:
        assert sigma == pytest.approx(expected, rel=0.4), (sigmas, expected)


# ----------------------------------------------------------------------------
# Systematic error against a second deck
# ----------------------------------------------------------------------------

def second_deck(cell, d1, d2, shift):
    """Each leg held by a plain source at its reference's drain plus shift,
    the reference taken as the ideal I_B, and the error worked out in ngspice."""
    ib, mb2_w, mb2_l, mb3_w, mb3_l = sizes("ib", "mb2_w", "mb2_l", "mb3_w", "mb3_l")
    return header("mirror check", cell) + f"""
Xdut VDD OUT D1 D10 D13 D2 VBPC pmos_mirror
vdd   VDD  0    {NOMINAL['bias']['vdd_v']:g}
iref1 D1   0    {ib!r}
iref2 D2   0    {ib!r}
xbias PB2  VBPC VDD VDD sg13_hv_pmos w={mb2_w:g}u l={mb2_l:g}u ng=1 m=1
xcasc VBPC VBPC PB2 VDD sg13_hv_pmos w={mb3_w:g}u l={mb3_l:g}u ng=1 m=1
icasc VBPC 0    {ib!r}
vleg7 D10  0    {d1 + shift!r}
vleg9 OUT  0    {d1 + shift!r}
vleg8 D13  0    {d2 + shift!r}
.control
option reltol=1e-6 abstol=1e-15
op
let m7_check = (i(vleg7) / {ib!r} - 1) * 100
let m9_check = (i(vleg9) / {ib!r} - 1) * 100
let m8_check = (i(vleg8) / {ib!r} - 1) * 100
print m7_check m9_check m8_check
.endc
.end
"""


def test_systematic_error_against_a_second_deck(tmp_path, schematic_netlist):
    """At equal drains the error is under 1e-6 %, so the decks are also run
    with every leg's drain 1 V below its reference's. The leg then carries
    more current through its output resistance, a few 1e-4 %, which a
    factor of 2 or a ratio taken the wrong way round would miss by its own
    size."""
    cell = mirror_cell(schematic_netlist, tmp_path / "cell")
    equal, point = run_bench(cell, tmp_path / "equal")
    shifted, shifted_point = run_bench(cell, tmp_path / "shifted", shift=SHIFT_V)

    for values, shift in ((point, 0.0), (shifted_point, SHIFT_V)):
        assert values["d10_v"] == pytest.approx(values["d1_v"] + shift, abs=1e-9)
        assert values["out_v"] == pytest.approx(values["d1_v"] + shift, abs=1e-9)
        assert values["d13_v"] == pytest.approx(values["d2_v"] + shift, abs=1e-9)

    names = [f"{leg}_check" for leg in LEGS]
    for figures, values, shift, folder in ((equal, point, 0.0, "equal_check"),
                                           (shifted, shifted_point, SHIFT_V, "shifted_check")):
        check = ngspice.run(second_deck(cell, values["d1_v"], values["d2_v"], shift),
                            tmp_path / folder, names, 120, name="check")
        for leg in LEGS:
            bench, second = figures[f"{leg}_error_pct"], check[f"{leg}_check"]
            if shift == 0:
                assert abs(bench) < 1e-6 and abs(second) < 1e-6
                assert bench == pytest.approx(second, abs=1e-7)
            else:
                assert second > 1e-4
                assert bench == pytest.approx(second, rel=1e-3), (leg, bench, second)


# ----------------------------------------------------------------------------
# Faults that the rows must catch
# ----------------------------------------------------------------------------

def faulty_cell(schematic, folder, old, new, count):
    cell = mirror_cell(schematic, folder)
    text = cell.read_text()
    assert text.count(old) == count, f"{old!r} appears {text.count(old)} times"
    cell.write_text(text.replace(old, new))
    return cell


def test_unit_left_out_fails_the_error_row(tmp_path, schematic_netlist):
    cell = faulty_cell(schematic_netlist, tmp_path / "cell",
                       "XM9L P9 D1 M9_1 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1\n", "", 1)
    figures, _ = run_bench(cell, tmp_path / "run")
    assert figures["m9_error_pct"] < ROWS["m9_error"]["min"]
    assert abs(figures["m7_error_pct"]) < ROWS["m7_error"]["max"]


def test_bypassed_cascode_fails_the_rout_and_error_rows(tmp_path, schematic_netlist):
    """M9's drain stage wired to OUT, so that MC9 carries no current."""
    cell = faulty_cell(schematic_netlist, tmp_path / "cell", " P9 D1 M9_1 ", " OUT D1 M9_1 ", 6)
    figures, _ = run_bench(cell, tmp_path / "run")
    assert figures["rout_mohm"] < ROWS["m9_rout"]["min"]
    assert figures["m9_error_pct"] > ROWS["m9_error"]["max"]


def test_quarter_area_fails_the_sigma_rows(tmp_path, schematic_netlist):
    """Units of 5/5 instead of 10/10 keep every ratio and double its sigma.
    At tt 27 C the hand sigma becomes 0.36%, above the rows' 0.34%."""
    cell = faulty_cell(schematic_netlist, tmp_path / "cell", "w=10u l=10u", "w=5u l=5u", 60)
    nominal, _ = run_bench(cell, tmp_path / "run")
    assert all(abs(nominal[f"{leg}_error_pct"]) < 1e-6 for leg in LEGS)
    sigmas = [sigma * 100 for sigma in sample_sigmas(cell, tmp_path)]
    assert math.sqrt(sum(sigma ** 2 for sigma in sigmas) / 3) > ROWS["m9_sigma"]["max"]
    assert max(sigmas) > max(ROWS[f"{leg}_sigma"]["max"] for leg in LEGS)
