# ----------------------------------------------------------------------------
# test_nmos_post.py    copy ratios and leg resistance of the NMOS group benches
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "primitives" / "benches"
sys.path.insert(0, str(BENCHES))

import nmos_post  # noqa: E402
from conftest import printed, run_post_script  # noqa: E402

with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}

IB = 1.445e-6
LOW, HIGH = nmos_post.nominal()["out"]["range_v"]
GRID = [round(1.19 + 0.01 * index, 2) for index in range(153)]

# vectors of each deck's operating point, after the scale
VECTORS = {
    "sinks": ("ibias_v", "s1_v", "s2_v", "vbpc_v", "ref_a", "m15_a", "m16_a", "mb1_a"),
    "s1":    ("d10_v", "s1_v", "ref_a", "m11_a"),
    "s2":    ("d13_v", "s2_v", "out_v", "vbnc_v", "n12_v", "ref_a", "m14_a", "m12_a"),
}
SCALES = {"sinks": "xdut.m17_1", "s1": "xdut.m10_1", "s2": "xdut.m13_1"}

# ratio: bench, leg current, reference current
LEGS = {
    "m15":     ("sinks", "m15_a", "ref_a"),
    "m16":     ("sinks", "m16_a", "ref_a"),
    "m16_m15": ("sinks", "m16_a", "m15_a"),
    "mb1":     ("sinks", "mb1_a", "ref_a"),
    "m11":     ("s1",    "m11_a", "ref_a"),
    "m14":     ("s2",    "m14_a", "ref_a"),
    "m12":     ("s2",    "m12_a", "ref_a"),
}
ROWED = ("m15", "m16", "m16_m15", "m11", "m14", "m12")
FIGURES = {
    "sinks": ["m15_ratio", "m15_error_pct", "m16_ratio", "m16_error_pct",
              "m16_m15_ratio", "m16_m15_error_pct", "mb1_ratio", "mb1_error_pct"],
    "s1":    ["m11_ratio", "m11_error_pct"],
    "s2":    ["m14_ratio", "m14_error_pct", "m12_ratio", "m12_error_pct", "n12_d13_mv",
              "rout_mohm"],
}


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def point(bench, **change):
    """An operating point as the deck writes it, every current at I_B."""
    values = {name: IB if name.endswith("_a") else 0.9692 for name in VECTORS[bench]}
    if bench == "s2":
        values.update(out_v=1.65, vbnc_v=1.8917, n12_v=0.9686)
    values.update(change)
    return values


def sweep(resistance=11e9, dips=()):
    """Current out of OUT into the hold from 1.19 to 2.71 V, each step taking
    the resistance at its midpoint. A dip (voltage, resistance) sets the two
    steps beside one grid point, where the central difference then gives
    that resistance."""
    current = [-IB]
    for left, right in zip(GRID, GRID[1:]):
        middle = (left + right) / 2
        here = next((value for at, value in dips if abs(middle - at) < 0.006), resistance)
        current.append(current[-1] - (right - left) / here)
    return GRID, current


def write_point(folder, bench, values, names=None):
    names = names or VECTORS[bench]
    header = " ".join([SCALES[bench], *names])
    row = " ".join(f"{value:.15e}" for value in [0.0398, *(values[name] for name in names)])
    (folder / nmos_post.BENCHES[bench].point).write_text(f" {header}\n {row}\n")


def write_sweep(folder, pair):
    lines = [" v-sweep                i(vout)"]
    lines += [f" {v:.15e} {i:.15e}" for v, i in zip(*pair)]
    (folder / nmos_post.BENCHES["s2"].sweep).write_text("\n".join(lines) + "\n")


def write_run(folder, bench, values=None):
    write_point(folder, bench, values or point(bench))
    if bench == "s2":
        write_sweep(folder, sweep())


def run_post(bench, folder):
    return run_post_script(f"{bench}_post.py", folder, benches=BENCHES)


def failed(result, message):
    return result.returncode != 0 and message in result.stderr and not result.stdout


def figures(bench, values=None, pair=None):
    swept = nmos_post.BENCHES[bench].swept
    return nmos_post.figures(nmos_post.BENCHES[bench], values or point(bench),
                             (pair or sweep()) if swept else None, LOW, HIGH)


# ----------------------------------------------------------------------------
# Decks and posts agree
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", list(VECTORS))
def test_post_reads_what_the_deck_writes(bench):
    deck = (BENCHES / f"{bench}.spice").read_text()
    written = re.search(rf"^wrdata {bench}_op\.txt (.+)$", deck, re.MULTILINE)
    assert written and tuple(written.group(1).split()) == VECTORS[bench]
    assert nmos_post.BENCHES[bench].vectors == VECTORS[bench]
    assert nmos_post.BENCHES[bench].swept == (bench == "s2")


def test_sweep_brackets_the_block_rout_range():
    deck = (BENCHES / "s2.spice").read_text()
    assert re.search(r"^wrdata s2_out\.txt i\(vout\)$", deck, re.MULTILINE)
    sweep_line = re.search(r"^dc vout (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    start, stop, step = map(float, sweep_line.groups())
    last = start + step * int((stop - start) / step + 1e-9)
    assert start < LOW and last > HIGH
    assert [round(start + step * index, 2) for index in range(len(GRID))] == GRID
    assert (LOW, HIGH) == (1.2, 2.7)


# ----------------------------------------------------------------------------
# Ratios and their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", list(VECTORS))
def test_whole_run_prints_every_figure(tmp_path, bench):
    legs = [name for name in VECTORS[bench] if name.endswith("_a") and name != "ref_a"]
    change = {current: IB * (1 + 0.001 * index) for index, current in enumerate(legs, start=1)}
    write_run(tmp_path, bench, point(bench, **change))
    result = printed(run_post(bench, tmp_path))
    assert list(result) == FIGURES[bench]
    for ratio, (owner, current, reference) in LEGS.items():
        if owner == bench:
            expected = (change[current] / change.get(reference, IB) - 1) * 100
            assert result[f"{ratio}_error_pct"] == pytest.approx(expected, rel=1e-4), ratio
    if bench == "s2":
        assert result["n12_d13_mv"] == pytest.approx(-0.6, rel=1e-6)
        assert result["rout_mohm"] == pytest.approx(11000, rel=1e-3)


@pytest.mark.parametrize("ratio", ROWED)
def test_error_just_either_side_of_its_limits(ratio):
    bench, current, _ = LEGS[ratio]
    row = ROWS[f"{ratio}_error"]
    assert row["figure"] == f"{bench}.{ratio}_error_pct"
    assert row["min"] == -row["max"] and row["max"] > 0
    for limit in (row["min"], row["max"]):
        for factor, outside in ((1.04, True), (0.96, False)):
            value = 1 + limit * factor / 100
            error = figures(bench, point(bench, **{current: IB * value}))[f"{ratio}_error_pct"]
            assert (not row["min"] <= error <= row["max"]) == outside, (limit, factor, error)


@pytest.mark.parametrize("ratio", list(LEGS))
def test_ratio_is_leg_over_reference(ratio):
    bench, current, reference = LEGS[ratio]
    assert figures(bench, point(bench, **{current: IB * 1.01}))[f"{ratio}_ratio"] == pytest.approx(1.01)
    assert figures(bench, point(bench, **{reference: IB * 1.01}))[f"{ratio}_ratio"] == \
        pytest.approx(1 / 1.01)


@pytest.mark.parametrize("bench", list(VECTORS))
def test_each_ratio_takes_its_own_currents(bench):
    """One current raised at a time moves only the ratios that divide it."""
    for raised in (name for name in VECTORS[bench] if name.endswith("_a")):
        result = figures(bench, point(bench, **{raised: IB * 1.002}))
        for ratio, (owner, current, reference) in LEGS.items():
            if owner != bench:
                continue
            expected = (1.002 if current == raised else 1) / (1.002 if reference == raised else 1)
            assert result[f"{ratio}_ratio"] == pytest.approx(expected, rel=1e-12), (raised, ratio)


def test_m16_over_m15_in_both_orders():
    high = figures("sinks", point("sinks", m16_a=IB * 1.002, m15_a=IB))
    low = figures("sinks", point("sinks", m16_a=IB, m15_a=IB * 1.002))
    assert high["m16_m15_error_pct"] == pytest.approx(0.2, rel=1e-9)
    assert low["m16_m15_error_pct"] == pytest.approx((1 / 1.002 - 1) * 100, rel=1e-9)
    assert high["m15_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert low["m16_error_pct"] == pytest.approx(0.0, abs=1e-12)


def test_n12_is_taken_against_d13_in_both_orders():
    below = figures("s2", point("s2", d13_v=0.9692, n12_v=0.9687))
    above = figures("s2", point("s2", d13_v=0.9687, n12_v=0.9692))
    assert below["n12_d13_mv"] == pytest.approx(-0.5, rel=1e-6)
    assert above["n12_d13_mv"] == pytest.approx(0.5, rel=1e-6)


def test_sigma_rows_judge_the_error_of_each_leg():
    for ratio in ROWED:
        row = ROWS[f"{ratio}_sigma"]
        assert row["figure"] == ROWS[f"{ratio}_error"]["figure"]
        assert (row["samples"], row["statistic"]) == (40, "sigma")
        assert row["max"] > 0


# ----------------------------------------------------------------------------
# Leg resistance and its limit
# ----------------------------------------------------------------------------

def test_resistance_just_either_side_of_its_limit():
    least = ROWS["m12_rout"]["min"]
    assert ROWS["m12_rout"]["figure"] == "s2.rout_mohm"
    assert figures("s2", pair=sweep(resistance=least * 0.999e6))["rout_mohm"] < least
    assert figures("s2", pair=sweep(resistance=least * 1.001e6))["rout_mohm"] > least


def test_least_resistance_in_both_orders():
    first = sweep(dips=[(1.5, 2e9), (2.5, 1.5e9)])
    second = sweep(dips=[(1.5, 1.5e9), (2.5, 2e9)])
    assert figures("s2", pair=first)["rout_mohm"] == pytest.approx(1500, rel=1e-6)
    assert figures("s2", pair=second)["rout_mohm"] == pytest.approx(1500, rel=1e-6)


def test_resistance_counts_at_both_ends_of_the_range():
    assert figures("s2", pair=sweep(dips=[(1.2, 1e8)]))["rout_mohm"] == pytest.approx(100, rel=1e-6)
    assert figures("s2", pair=sweep(dips=[(2.7, 1e8)]))["rout_mohm"] == pytest.approx(100, rel=1e-6)


def test_rising_current_is_a_negative_resistance():
    assert figures("s2", pair=sweep(dips=[(2.0, -5e9)]))["rout_mohm"] < 0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unset_folder_fails():
    for bench in VECTORS:
        with pytest.raises(nmos_post.PostError, match="SIGNOFF_DIR"):
            nmos_post.main(bench, {})


@pytest.mark.parametrize("bench", list(VECTORS))
def test_missing_folder_fails(tmp_path, bench):
    assert failed(run_post(bench, tmp_path / "absent"), nmos_post.BENCHES[bench].point)


@pytest.mark.parametrize("bench, missing", [("sinks", "sinks_op.txt"), ("s1", "s1_op.txt"),
                                            ("s2", "s2_op.txt"), ("s2", "s2_out.txt")])
def test_missing_file_fails(tmp_path, bench, missing):
    write_run(tmp_path, bench)
    (tmp_path / missing).unlink()
    assert failed(run_post(bench, tmp_path), missing)


@pytest.mark.parametrize("bench, name, value",
                         [(bench, name, value) for bench in VECTORS for name in VECTORS[bench]
                          if name.endswith("_a") for value in (0.0, -IB)])
def test_current_that_is_not_positive_fails(tmp_path, bench, name, value):
    write_run(tmp_path, bench, point(bench, **{name: value}))
    assert failed(run_post(bench, tmp_path), "not positive")


@pytest.mark.parametrize("bench", list(VECTORS))
def test_other_vectors_fail(tmp_path, bench):
    names = list(VECTORS[bench])
    names[-1], names[-2] = names[-2], names[-1]
    write_point(tmp_path, bench, point(bench), names=names)
    with pytest.raises(nmos_post.PostError, match="header"):
        nmos_post.read_point(tmp_path / nmos_post.BENCHES[bench].point, VECTORS[bench])
    if bench == "s2":
        write_sweep(tmp_path, sweep())
    assert failed(run_post(bench, tmp_path), "header")


@pytest.mark.parametrize("bench", list(VECTORS))
def test_any_scale_name_is_read(tmp_path, bench):
    write_point(tmp_path, bench, point(bench, ref_a=2e-6))
    path = tmp_path / nmos_post.BENCHES[bench].point
    path.write_text(path.read_text().replace(SCALES[bench], "xdut.net3"))
    assert nmos_post.read_point(path, VECTORS[bench])["ref_a"] == 2e-6


@pytest.mark.parametrize("garble", ["nan", "two rows", "short row", "no header", "empty"])
@pytest.mark.parametrize("bench", list(VECTORS))
def test_garbled_point_fails(tmp_path, bench, garble):
    write_run(tmp_path, bench)
    path = tmp_path / nmos_post.BENCHES[bench].point
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[-1] = "nan"
    text = {
        "nan":       f"{header}\n{' '.join(fields)}\n",
        "two rows":  f"{header}\n{row}\n{row}\n",
        "short row": f"{header}\n{row.rsplit(' ', 1)[0]}\n",
        "no header": f"{row}\n",
        "empty":     "",
    }[garble]
    path.write_text(text)
    assert failed(run_post(bench, tmp_path), path.name)


@pytest.mark.parametrize("garble, message", [("nan", "garbled line"), ("header", "not the header"),
                                             ("short", "does not cover"),
                                             ("backward", "not strictly increasing")])
def test_garbled_sweep_fails(tmp_path, garble, message):
    write_point(tmp_path, "s2", point("s2"))
    voltages, currents = sweep()
    if garble == "short":
        pair = (voltages[1:-1], currents[1:-1])
    elif garble == "backward":
        pair = (voltages[::-1], currents[::-1])
    else:
        pair = (voltages, currents)
    write_sweep(tmp_path, pair)
    path = tmp_path / nmos_post.BENCHES["s2"].sweep
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[60] = " 1.79e+00 nan"
    elif garble == "header":
        lines[0] = " v-sweep v(out)"
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post("s2", tmp_path), message), path.name
