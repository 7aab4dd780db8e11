# ----------------------------------------------------------------------------
# test_cm_post.py    common-mode span of the cm bench
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import bench_deck, budget_rows, run_post_script, sizes
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
BENCHES = CELL / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(CELL))

import cm_post  # noqa: E402

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)

CM = NOMINAL["cm"]
VDD = NOMINAL["bias"]["vdd_v"]
BAND = CM["band"]
GM = 10e-6
COMMON = [round(CM["low_v"] + CM["step_v"] * index, 6)
          for index in range(round((VDD - CM["low_v"]) / CM["step_v"]) + 1)]


def curve(stretches, elsewhere=0.0):
    """Gm on the sweep's grid: value inside each (low, high, value) stretch."""
    result = []
    for common in COMMON:
        value = elsewhere
        for low, high, level in stretches:
            if low - 1e-9 <= common <= high + 1e-9:
                value = level
        result.append(value)
    return result


def rows(gm, delta=CM["delta_v"], bias=2e-6):
    """The nested sweep that gives gm: V at -d, 0 and +d at each common mode."""
    table = []
    for common, value in zip(COMMON, gm):
        for voltage in (-delta, 0.0, delta):
            table.append((voltage, common, bias + value * voltage))
    return table


def write(folder, table):
    lines = [" v-sweep         v(cm)            i(vout)"]
    lines += [f"{v:.8e} {c:.8e} {i:.8e}" for v, c, i in table]
    (folder / cm_post.TABLE).write_text("\n".join(lines) + "\n")


def run_post(folder, vdd=f"{VDD:g}"):
    return run_post_script("cm_post.py", folder, vdd)


def span(gm):
    return cm_post.span(COMMON, gm, BAND)


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

def test_flat_to_the_supply():
    low, high, middle = span(curve([(1.6, VDD, GM)]))
    assert (low, high) == pytest.approx((1.6, VDD))
    assert middle == pytest.approx(GM)


@pytest.mark.parametrize("sign", [+1, -1])
def test_point_just_past_the_band_on_either_side(sign):
    # One point at 1.7 V, 0.1% inside or outside the 5% band. Near the low end,
    # so that no long interval has it at its middle.
    inside = curve([(1.6, VDD, GM), (1.7, 1.7, GM * (1 + sign * (BAND - 0.001)))])
    outside = curve([(1.6, VDD, GM), (1.7, 1.7, GM * (1 + sign * (BAND + 0.001)))])
    assert span(inside)[:2] == pytest.approx((1.6, VDD))
    low, high, _ = span(outside)
    assert (low, high) == pytest.approx((1.71, VDD))


def test_band_is_taken_about_the_middle_value():
    # a ramp of 9% over the stretch stays within 5% of its middle value
    ramp = [GM * (1 + 0.09 * (common - 2.0) / 1.0) if 1.5 <= common <= 2.5 else 0.0
            for common in COMMON]
    low, high, middle = span(ramp)
    assert (low, high) == pytest.approx((1.5, 2.5))
    assert middle == pytest.approx(GM)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_longer_of_two_stretches_in_either_order(order):
    stretches = [(0.6, 1.2, GM), (1.5, 3.0, 2 * GM)]
    if order == "long first":
        stretches = [(0.6, 2.1, 2 * GM), (2.4, 3.0, GM)]
    low, high, middle = span(curve(stretches))
    expected = (1.5, 3.0) if order == "short first" else (0.6, 2.1)
    assert (low, high) == pytest.approx(expected)
    assert middle == pytest.approx(2 * GM)


def test_no_window_fails():
    with pytest.raises(cm_post.PostError, match="no window"):
        span([0.0 for _ in COMMON])
    alternating = [GM if index % 2 else GM * 1.5 for index in range(len(COMMON))]
    with pytest.raises(cm_post.PostError, match="no window"):
        span(alternating)


def test_negative_gm_forms_no_window():
    with pytest.raises(cm_post.PostError, match="no window"):
        span([-GM for _ in COMMON])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_gm_from_the_nested_sweep():
    gm = curve([(1.6, VDD, GM)])
    common, measured = cm_post.gm_curve(rows(gm))
    assert common == pytest.approx(COMMON)
    assert measured == pytest.approx(gm, abs=1e-15)


def test_whole_run_prints_the_span(tmp_path):
    write(tmp_path, rows(curve([(1.6, VDD, GM)])))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["span_v", "low_v", "high_v", "gm_mid_uav"]
    assert float(printed["span_v"]) == pytest.approx(VDD - 1.6)
    assert float(printed["gm_mid_uav"]) == pytest.approx(10.0)


@pytest.mark.parametrize("vdd, message", [
    (None, "SIGNOFF_VDD is not set"),
    ("", "not a number"),
    ("3.3V", "not a number"),
    ("nan", "not positive"),
    ("-3.3", "not positive"),
])
def test_missing_or_garbled_supply_fails(tmp_path, vdd, message):
    write(tmp_path, rows(curve([(1.6, VDD, GM)])))
    result = run_post(tmp_path, vdd)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr


def test_sweep_end_follows_the_run_supply(tmp_path):
    write(tmp_path, rows(curve([(1.6, VDD, GM)])))
    result = run_post(tmp_path, "3.0")
    assert result.returncode != 0 and "not at the supply 3 V" in result.stderr, result.stderr


def test_missing_table_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "empty|fewer than three"),
    (lambda lines: lines[:11], "do not split"),
    (lambda lines: lines[:30] + ["3.0e-01 nan 1e-6"] + lines[31:], "garbled"),
    (lambda lines: lines[:30] + [lines[30] + " 1.0"] + lines[31:], "garbled"),
    (lambda lines: [lines[0]] + lines[3:], "do not split"),
    (lambda lines: [lines[0]] + lines[2:4] + [lines[1]] + lines[4:], "not -d, 0 and \\+d"),
    (lambda lines: lines[:-3], "not at the supply"),
    (lambda lines: lines[1:], "not the header"),
    (lambda lines: [" v-sweep         i(vout)          v(cm)"] + lines[1:], "not the header"),
])
def test_damaged_table_fails(tmp_path, damage, message):
    write(tmp_path, rows(curve([(1.6, VDD, GM)])))
    path = tmp_path / cm_post.TABLE
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


def test_uneven_grid_fails():
    table = rows(curve([(1.6, VDD, GM)]))
    table[30:33] = [(v, c + 0.004, i) for v, c, i in table[30:33]]
    with pytest.raises(cm_post.PostError, match="uniform grid"):
        cm_post.gm_curve(table)


def test_common_mode_moving_inside_a_sweep_fails():
    table = rows(curve([(1.6, VDD, GM)]))
    voltage, common, current = table[31]
    table[31] = (voltage, common + 0.001, current)
    with pytest.raises(cm_post.PostError, match="changes inside"):
        cm_post.gm_curve(table)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_follows_nominal():
    text = (BENCHES / "cm.spice").read_text()
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    assert float(values["low"]) == CM["low_v"]
    assert float(values["step"]) == CM["step_v"]
    assert float(values["vout"]) == NOMINAL["bias"]["vout_v"]
    delta = f"{CM['delta_v']:g}"
    assert re.search(rf"^dc vd -{delta} {delta} {delta} vcm \$&low \$&stop \$&step$", text,
                     re.MULTILINE)
    assert re.search(r"^\.csparam stop = \{vdd \+ step / 2\}$", text, re.MULTILINE)


# ----------------------------------------------------------------------------
# Hand analysis
# ----------------------------------------------------------------------------

def test_span_against_the_hand_window(tmp_path, schematic_netlist):
    """The span at tt 27 C against the hand common-mode window of the budget
    table.

    The hand edge is where a sink of the quad leaves saturation at V = 0. Gm
    falls by 5% a little below it, so the bench edge may lie up to 0.1 V
    lower and 0.05 V higher. Halving or doubling Vgs3 moves it by more. The
    span is held to 10% of the hand span, so a factor of sqrt(2) either way
    lies outside.
    """
    import hand

    head = (f"cm check\n.param vdd={VDD:g}\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {schematic_netlist}\n")
    folder = tmp_path / "cm"
    ngspice.run(head + bench_deck("cm").split("\n", 1)[1], folder, [], 300, name="cm")
    common, gm = cm_post.gm_curve(cm_post.read_table(folder / cm_post.TABLE))
    figures = cm_post.figures(common, gm, BAND, VDD)

    laws = hand.read_laws()
    _, block = hand.read_sizes()
    ib, centre = sizes("ib", "vcm_full")
    low, high = hand.common_mode(laws, block, ib, VDD, "tt", 27, 0.0)
    assert low - 0.1 <= figures["low_v"] <= low + 0.05
    assert figures["high_v"] == pytest.approx(min(high, VDD))

    row = budget_rows()["tt", 27]
    assert (row.cm_low, row.cm_high) == pytest.approx((low, high))
    assert figures["span_v"] == pytest.approx(row.cm_span, rel=0.1)

    # Gm at the dc bench's common mode against the dc bench's own figure
    dc = ngspice.run(head + bench_deck("dc").split("\n", 1)[1], tmp_path / "dc", ["gm_uav"], 300,
                     name="dc")
    index = min(range(len(common)), key=lambda position: abs(common[position] - centre))
    assert common[index] == pytest.approx(centre, abs=1e-6)
    assert gm[index] * 1e6 == pytest.approx(dc["gm_uav"], rel=0.002)
