# ----------------------------------------------------------------------------
# test_mirror_post.py    copy ratios and leg resistance of the mirror bench
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "primitives" / "benches"
sys.path.insert(0, str(BENCHES))

import mirror_post  # noqa: E402
from conftest import printed, run_post_script  # noqa: E402

with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}

IA = 1.445e-6
GRID = [round(1.0 + 0.01 * index, 2) for index in range(191)]


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def point(**change):
    """An operating point as the deck writes it, every leg at Ia."""
    values = {"d1_v": 2.4715, "d2_v": 2.4715, "d10_v": 2.4715, "d13_v": 2.4715, "out_v": 2.4715, "ref1_a": IA, "ref2_a": IA,
              "m7_a": IA, "m8_a": IA, "m9_a": IA}
    values.update(change)
    return values


def sweep(resistance=60e9, dips=()):
    """Current out of OUT from 1.0 to 2.9 V, each step taking the resistance
    at its midpoint. A dip (voltage, resistance) sets the two steps beside one
    grid point, where the central difference then gives that resistance."""
    current = [IA]
    for left, right in zip(GRID, GRID[1:]):
        middle = (left + right) / 2
        here = next((value for at, value in dips if abs(middle - at) < 0.006), resistance)
        current.append(current[-1] - (right - left) / here)
    return GRID, current


def write_point(folder, values, scale="xdut.m5_1", names=mirror_post.VECTORS):
    header = " ".join([scale, *names])
    row = " ".join(f"{value:.15e}" for value in [3.25, *(values[name] for name in names)])
    (folder / mirror_post.POINT).write_text(f" {header}\n {row}\n")


def write_sweep(folder, pair):
    lines = [" v-sweep                i(vout)"]
    lines += [f" {v:.15e} {i:.15e}" for v, i in zip(*pair)]
    (folder / mirror_post.SWEEP).write_text("\n".join(lines) + "\n")


def run_post(folder):
    return run_post_script("mirror_post.py", folder, benches=BENCHES)


def figures(values=None, pair=None):
    return mirror_post.figures(values or point(), pair or sweep(), 1.2, 2.7)


# ----------------------------------------------------------------------------
# Ratios and their limits
# ----------------------------------------------------------------------------

def test_whole_run_prints_every_figure(tmp_path):
    write_point(tmp_path, point(m7_a=IA * 1.001, m9_a=IA * 0.998, m8_a=IA * 1.0005))
    write_sweep(tmp_path, sweep())
    result = printed(run_post(tmp_path))
    assert list(result) == ["m7_ratio", "m7_error_pct", "m9_ratio", "m9_error_pct",
                            "m8_ratio", "m8_error_pct", "rout_mohm"]
    assert result["m7_error_pct"] == pytest.approx(0.1, rel=1e-4)
    assert result["m9_error_pct"] == pytest.approx(-0.2, rel=1e-4)
    assert result["m8_error_pct"] == pytest.approx(0.05, rel=1e-4)
    assert result["rout_mohm"] == pytest.approx(60000, rel=1e-3)


@pytest.mark.parametrize("leg", ["m7", "m9", "m8"])
def test_error_just_either_side_of_its_limits(leg):
    row = ROWS[f"{leg}_error"]
    assert (row["min"], row["max"]) == (-0.025, 0.025)
    for limit in (row["min"], row["max"]):
        for factor, outside in ((1.04, True), (0.96, False)):
            ratio = 1 + limit * factor / 100
            error = figures(point(**{f"{leg}_a": IA * ratio}))[f"{leg}_error_pct"]
            assert (not row["min"] <= error <= row["max"]) == outside, (limit, factor, error)


def test_legs_take_their_own_reference_in_both_orders():
    high = figures(point(ref1_a=IA * 1.002, ref2_a=IA))
    low = figures(point(ref1_a=IA, ref2_a=IA * 1.002))
    assert high["m7_ratio"] == pytest.approx(1 / 1.002) == high["m9_ratio"]
    assert high["m8_ratio"] == pytest.approx(1.0)
    assert low["m7_ratio"] == pytest.approx(1.0) == low["m9_ratio"]
    assert low["m8_ratio"] == pytest.approx(1 / 1.002)


def test_ratio_is_leg_over_reference():
    assert figures(point(m9_a=IA * 1.01))["m9_ratio"] == pytest.approx(1.01)
    assert figures(point(ref1_a=IA * 1.01))["m9_ratio"] == pytest.approx(1 / 1.01)


def test_sigma_rows_judge_the_error_of_each_leg():
    for leg in ("m7", "m9", "m8"):
        row = ROWS[f"{leg}_sigma"]
        assert row["figure"] == ROWS[f"{leg}_error"]["figure"] == f"mirror.{leg}_error_pct"
        assert (row["samples"], row["statistic"], row["max"]) == (40, "sigma", 0.34)


# ----------------------------------------------------------------------------
# Leg resistance and its limit
# ----------------------------------------------------------------------------

def test_resistance_just_either_side_of_its_limit():
    least = ROWS["m9_rout"]["min"]
    assert least == 1000
    assert figures(pair=sweep(resistance=999e6))["rout_mohm"] < least
    assert figures(pair=sweep(resistance=1001e6))["rout_mohm"] > least


def test_least_resistance_in_both_orders():
    first = sweep(dips=[(1.5, 2e9), (2.5, 1.5e9)])
    second = sweep(dips=[(1.5, 1.5e9), (2.5, 2e9)])
    assert figures(pair=first)["rout_mohm"] == pytest.approx(1500, rel=1e-6)
    assert figures(pair=second)["rout_mohm"] == pytest.approx(1500, rel=1e-6)


def test_resistance_counts_only_inside_the_range():
    assert figures(pair=sweep(dips=[(1.18, 1e8)]))["rout_mohm"] > 1000
    assert figures(pair=sweep(dips=[(2.72, 1e8)]))["rout_mohm"] > 1000
    assert figures(pair=sweep(dips=[(1.21, 1e8)]))["rout_mohm"] < 1000
    assert figures(pair=sweep(dips=[(2.69, 1e8)]))["rout_mohm"] < 1000


def test_rising_current_is_a_negative_resistance():
    assert figures(pair=sweep(dips=[(2.0, -5e9)]))["rout_mohm"] < 0


def test_range_is_that_of_the_block_rout_row():
    assert mirror_post.nominal()["out"]["range_v"] == [1.2, 2.7]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unset_folder_fails():
    with pytest.raises(mirror_post.PostError, match="SIGNOFF_DIR"):
        mirror_post.main({})


@pytest.mark.parametrize("missing", [mirror_post.POINT, mirror_post.SWEEP])
def test_missing_file_fails(tmp_path, missing):
    write_point(tmp_path, point())
    write_sweep(tmp_path, sweep())
    (tmp_path / missing).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and missing in result.stderr and not result.stdout


@pytest.mark.parametrize("name, value", [("m7_a", 0.0), ("m8_a", -IA), ("ref2_a", 0.0),
                                         ("ref1_a", -IA)])
def test_current_that_is_not_positive_fails(name, value):
    with pytest.raises(mirror_post.PostError, match="not positive"):
        figures(point(**{name: value}))


def test_other_vectors_fail(tmp_path):
    names = list(mirror_post.VECTORS)
    names[7], names[9] = names[9], names[7]
    write_point(tmp_path, point(), names=names)
    with pytest.raises(mirror_post.PostError, match="header"):
        mirror_post.read_point(tmp_path / mirror_post.POINT)


def test_any_scale_name_is_read(tmp_path):
    write_point(tmp_path, point(m9_a=2e-6), scale="xdut.net3")
    assert mirror_post.read_point(tmp_path / mirror_post.POINT)["m9_a"] == 2e-6


@pytest.mark.parametrize("garble", ["nan", "two rows", "short row", "no header", "empty"])
def test_garbled_point_fails(tmp_path, garble):
    write_point(tmp_path, point())
    path = tmp_path / mirror_post.POINT
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[8] = "nan"
    text = {
        "nan":       f"{header}\n{' '.join(fields)}\n",
        "two rows":  f"{header}\n{row}\n{row}\n",
        "short row": f"{header}\n{row.rsplit(' ', 1)[0]}\n",
        "no header": f"{row}\n",
        "empty":     "",
    }[garble]
    path.write_text(text)
    write_sweep(tmp_path, sweep())
    result = run_post(tmp_path)
    assert result.returncode != 0 and mirror_post.POINT in result.stderr and not result.stdout


@pytest.mark.parametrize("garble, message", [("nan", "garbled line"), ("header", "not the header"),
                                             ("short", "does not cover"),
                                             ("backward", "not strictly increasing")])
def test_garbled_sweep_fails(tmp_path, garble, message):
    write_point(tmp_path, point())
    voltages, currents = sweep()
    if garble == "short":
        pair = (voltages[25:170], currents[25:170])
    elif garble == "backward":
        pair = (voltages[::-1], currents[::-1])
    else:
        pair = (voltages, currents)
    write_sweep(tmp_path, pair)
    path = tmp_path / mirror_post.SWEEP
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[60] = " 1.79e+00 nan"
    elif garble == "header":
        lines[0] = " v-sweep v(out)"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and message in result.stderr and not result.stdout, result.stderr
