# ----------------------------------------------------------------------------
# test_sizing.py    sizing script, its targets and its output
# ----------------------------------------------------------------------------
import copy
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from harlin import params

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"

spec = importlib.util.spec_from_file_location("sizing", CELL / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)
hand = sizing.hand


@pytest.fixture(scope="module")
def committed():
    values, sizes = hand.read_sizes()
    laws = hand.read_laws()
    mismatch = hand.read_mismatch()
    vdd, peak = sizing.read_nominal()
    modes = {name: (values[name],) for name in ("vcm", "vcm_quarter", "vcm_half", "vcm_full")}
    rows = sizing.evaluate(laws, sizes, mismatch, values["ib"], vdd, peak, modes)
    return values, sizes, laws, rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def test_committed_sizes_are_the_scripts_output(tmp_path):
    target = tmp_path / "sizes.spice"
    run = subprocess.run([sys.executable, str(CELL / "sizing.py"), "--output", str(target)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert target.read_text() == (CELL / "sizes.spice").read_text()
    for corner, temp in hand.CONDITIONS:
        assert f"{corner} {temp:>4} C" in run.stdout
    assert "M3 width doubled" in run.stdout and "Offset sigma" in run.stdout


def test_sizes_file_reads_back(committed):
    values, sizes, _, _ = committed
    text = sizing.sizes_text(sizes, values["ib"],
                             {name: (values[name],) for name in ("vcm", "vcm_quarter", "vcm_half", "vcm_full")})
    assert params.parse(text) == values


def test_bench_common_modes_are_the_hand_centres(committed):
    values, sizes, laws, _ = committed
    vdd, peak = sizing.read_nominal()
    modes = sizing.bench_common_modes(laws, sizes, values["ib"], vdd, peak)
    for name, (centre, low, high) in modes.items():
        assert values[name] == pytest.approx(centre, abs=1e-9)
        assert centre == pytest.approx((low + high) / 2, abs=0.005)
    # at 0.3 V peak every condition shares a window; for |V| up to Vx at
    # nominal I_B the hand finds none, by about 20 mV
    for name in ("vcm", "vcm_quarter", "vcm_half"):
        assert modes[name][1] < modes[name][0] < modes[name][2]
    assert modes["vcm_full"][2] - modes["vcm_full"][1] > -0.05


def test_ib_is_centred_between_the_gm_limits(committed):
    values, sizes, laws, _ = committed
    below, above = sizing.gm_margins(laws, sizes, values["ib"], values["vcm_full"], 8e-6, 12e-6)
    assert below >= sizing.GM_MARGIN_MIN and above >= sizing.GM_MARGIN_MIN
    assert abs(below - above) < 0.002


# ----------------------------------------------------------------------------
# Fitted units
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table():
    return hand.load_fit_module().read_table(hand.TABLE)


def rows_of(table, role):
    return [key for key in table if key[0] == role]


def edited(table, keys, **fields):
    result = {key: dict(entry) for key, entry in table.items()}
    for key in keys:
        result[key].update(fields)
    return result


def test_units_are_those_of_the_fit_table(table, committed):
    _, sizes, _, _ = committed
    fit = hand.load_fit_module()
    units = sizing.fitted_units(table)
    for role, fits in sizing.UNIT_FITS.items():
        for name in fits:
            unit = fit.UNITS[name]
            assert units[role] == (unit.width_um, unit.length_um, unit.series)

    # committed sizes are built of these units
    for device, size in sizes.items():
        width, length, series = units[hand.ROLE_OF[device]]
        assert size.length == length, device
        if device not in ("MB2", "MB4"):
            assert size.width == width and size.series % series == 0, device
    assert sizes["M1"].series == units["quad"][2]


def test_units_follow_the_fit_table(table):
    shorter = edited(table, rows_of(table, "nmos_mirror"), length_um=5.0)
    units = sizing.fitted_units(shorter)
    assert units["nmos_mirror"] == (8.0, 5.0, 1)
    sizes = sizing.candidate(units, 4, 1, 2, 6)
    assert all(sizes[device].length == 5.0 for device in hand.ROLES["nmos_mirror"])
    assert sizes["MC12"].length == 4.0 and sizes["M3"].length == 10.0


@pytest.mark.parametrize("fit_role, field, value, role", [
    ("nmos_mirror", "length_um", 5.0, "nmos_mirror"),
    ("pmos_mirror", "width_um", 9.9, "pmos_mirror"),
    ("pmos_cascode", "length_um", 1.1, "pmos_cascode"),
    ("nmos_cascode", "series", 2, "nmos_cascode"),
    ("quad_high", "length_um", 5.0, "quad"),
    ("quad_low", "series", 4, "quad"),
])
@pytest.mark.parametrize("position", [0, -1])
def test_one_row_with_another_unit_fails(table, fit_role, field, value, role, position):
    mismatched = edited(table, [rows_of(table, fit_role)[position]], **{field: value})
    with pytest.raises(sizing.SizingError, match=f"the {role} rows of the fit table disagree"):
        sizing.fitted_units(mismatched)


@pytest.mark.parametrize("fit_role", ["quad_low", "quad", "nmos_mirror", "nmos_cascode"])
def test_table_without_a_role_fails(table, fit_role):
    short = {key: entry for key, entry in table.items() if key[0] != fit_role}
    with pytest.raises(sizing.SizingError, match=f"no {fit_role} row"):
        sizing.fitted_units(short)


def test_table_file_with_one_length_changed_fails(tmp_path):
    text = hand.TABLE.read_text()
    start = text.index('role       = "nmos_mirror"')
    line = "length_um  = 10.0"
    at = text.index(line, start)
    changed_table = tmp_path / "beta_vt.toml"
    changed_table.write_text(text[:at] + "length_um  = 5.0" + text[at + len(line):])
    with pytest.raises(sizing.SizingError, match="another unit"):
        sizing.read_units(changed_table)

    target = tmp_path / "sizes.spice"
    run = subprocess.run([sys.executable, str(CELL / "sizing.py"), "--table", str(changed_table),
                          "--output", str(target)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert "sizing failed" in run.stderr and "another unit" in run.stderr
    assert not target.exists()


@pytest.mark.parametrize("text", [None, "[[fit]]\nrole = \"quad\"\n", "[[fit]\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "beta_vt.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match="beta_vt.toml"):
        sizing.read_units(path)


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def changed(rows, condition, **fields):
    result = dict(rows)
    result[condition] = copy.copy(rows[condition])
    for name, value in fields.items():
        setattr(result[condition], name, value)
    return result


def test_committed_design_meets_every_target(committed):
    _, sizes, _, rows = committed
    assert sizing.problems(rows, sizes, sizing.read_limits(), 0.039, 0.039) == []


@pytest.mark.parametrize("field, inside, outside, word", [
    ("offset_mv", 1.499e-3, 1.501e-3, "offset"),
    ("thd_db", -43.01, -42.99, "THD"),
    ("idd", 24.99e-6, 25.01e-6, "supply"),
    ("out_low", 1.199, 1.201, "OUT low"),
    ("out_high", 2.701, 2.699, "OUT high"),
])
def test_each_target_is_caught_just_past_its_limit(committed, field, inside, outside, word):
    _, sizes, _, rows = committed
    limits = sizing.read_limits()
    for condition in (("ss", 85), ("ff", -40)):
        assert sizing.problems(changed(rows, condition, **{field: inside}), sizes, limits, 0.04, 0.04) == []
        found = sizing.problems(changed(rows, condition, **{field: outside}), sizes, limits, 0.04, 0.04)
        assert len(found) == 1 and found[0].startswith(word), found


def test_span_target_is_caught_just_past_its_limit(committed):
    _, sizes, _, rows = committed
    limits = sizing.read_limits()
    row = rows["tt", 27]
    inside = changed(rows, ("tt", 27), cm_low=row.cm_high - 1.201)
    outside = changed(rows, ("tt", 27), cm_low=row.cm_high - 1.199)
    assert sizing.problems(inside, sizes, limits, 0.04, 0.04) == []
    assert sizing.problems(outside, sizes, limits, 0.04, 0.04)[0].startswith("common-mode span")


def test_gm_margin_is_caught_on_either_side(committed):
    _, sizes, _, rows = committed
    limits = sizing.read_limits()
    assert sizing.problems(rows, sizes, limits, 0.0349, 0.05)[0].startswith("Gm margin")
    assert sizing.problems(rows, sizes, limits, 0.05, 0.0349)[0].startswith("Gm margin")
    assert sizing.problems(rows, sizes, limits, 0.0351, 0.0351) == []


def test_area_target_is_caught(committed, monkeypatch):
    _, sizes, _, rows = committed
    area = sizing.AREA_FACTOR * sizing.footprint(sizes)
    monkeypatch.setattr(sizing, "AREA_TARGET_UM2", area - 1)
    assert sizing.problems(rows, sizes, sizing.read_limits(), 0.04, 0.04)[0].startswith("expected block")


def test_no_candidate_names_the_target_missed(monkeypatch):
    monkeypatch.setattr(sizing, "OFFSET_TARGET_MV", 0.2)
    vdd, peak = sizing.read_nominal()
    with pytest.raises(sizing.SizingError, match="offset sigma"):
        sizing.size_block(sizing.read_units(), hand.read_laws(), hand.read_mismatch(),
                          sizing.read_limits(), vdd, peak)


def test_bias_width_is_the_widest_that_keeps_the_mirrors_saturated(committed):
    values, sizes, laws, _ = committed
    need = sizing.mirror_room(laws, sizes, values["ib"], values["vcm"])
    chosen = sizing.choose_bias_width(laws, sizes, values["ib"], need)["MB2"].width
    wider = dict(sizes, MB2=hand.Size(chosen + 0.1, sizes["MB2"].length, 1, 1))
    assert any(sizing.bias_drop(laws, wider, values["ib"], *condition) < room + sizing.VSD_ROOM_V
               for condition, room in need.items())
    impossible = {condition: 5.0 for condition in need}
    with pytest.raises(sizing.SizingError, match="saturated"):
        sizing.choose_bias_width(laws, sizes, values["ib"], impossible)


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "idd"\nfigure = "op.idd_ua"\nmax = 25\n')
    with pytest.raises(sizing.SizingError, match="no gm row"):
        sizing.read_limits(limits)


# ----------------------------------------------------------------------------
# Planted fault (design-review finding R2)
# ----------------------------------------------------------------------------

def test_fault_is_caught_by_the_hand_figures(committed):
    # A margin that is not positive goes in as a listed miss of the sizes,
    # never as a reason to resize for the fault's sake.
    _, _, _, rows = committed
    gm_margin, thd_margin = sizing.fault_margins(rows, sizing.read_limits())
    assert gm_margin > 0
    assert thd_margin > 0
    assert gm_margin == pytest.approx(0.97, abs=0.05)
    assert thd_margin == pytest.approx(1.9, abs=0.1)


def test_catch_margin_takes_the_best_condition_in_either_order(committed):
    _, _, _, rows = committed
    limits = sizing.read_limits()
    hot = {key: row for key, row in rows.items() if key[1] == 85}
    cold = {key: row for key, row in rows.items() if key[1] == -40}
    forward = sizing.fault_margins(dict(list(hot.items()) + list(cold.items())), limits)
    backward = sizing.fault_margins(dict(list(reversed(cold.items())) + list(reversed(hot.items()))), limits)
    assert forward == backward
    with pytest.raises(sizing.SizingError):
        sizing.fault_margins(hot, limits)
