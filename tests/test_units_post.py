# ----------------------------------------------------------------------------
# test_units_post.py    units bench of the primitive test layouts
# ----------------------------------------------------------------------------
import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

from harlin import ngspice

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "primitives" / "benches"
TABLE   = ROOT / "cells" / "transconductor" / "beta_vt.toml"
sys.path.insert(0, str(BENCHES))

import units_post  # noqa: E402

spec = importlib.util.spec_from_file_location("primitive_layouts", ROOT / "cells" / "primitives" / "layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)

COLUMNS = ["v(n1)", "vgs_n", "vsg_p"] + [f"i(v{kind}{index})" for kind in "np" for index in range(1, 6)]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    assert layouts.main([str(folder)]) == 0
    return folder


def data_file(folder, change=None, drop=()):
    """A units.txt as the deck writes it, with tt 27 C currents."""
    values = {"v(n1)": 1.2, "vgs_n": 1.2, "vsg_p": 1.3,
              "i(vn1)": 14.536e-6, "i(vn2)": 116.58e-6, "i(vn3)": 16.642e-6,
              "i(vn4)": 29.978e-6, "i(vn5)": 116.58e-6,
              "i(vp1)": 5.4688e-6, "i(vp2)": 446.12e-6, "i(vp3)": 7.5473e-6,
              "i(vp4)": 44.214e-6, "i(vp5)": 44.214e-6}
    values.update(change or {})
    names = [name for name in values if name not in drop]
    path = Path(folder) / units_post.DATA
    path.write_text(" ".join(names) + "\n" + " ".join(f"{values[name]:.8e}" for name in names) + "\n")
    return path


def post_environ(tmp_path, rows, process="tt", temp="27", **change):
    data_file(tmp_path, **change)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp}
    return environ


def figures_of(capsys, environ, rows):
    units_post.main(environ, rows=rows)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


# ----------------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------------

def test_hand_value_agrees_with_a_hand_calculation(tmp_path, rows, capsys):
    # nmos_mirror at tt 27 C: beta 90.0136 uA/V2, VT 0.564976 V, W/L 8/10.
    # 0.8 * 90.0136 / 2 * (1.2 - 0.564976)^2 = 14.519 uA. PMOS at 1.3 V:
    # 1.0 * 23.9058 / 2 * (1.3 - 0.624316)^2 = 5.4571 uA.
    figures = figures_of(capsys, post_environ(tmp_path, rows), rows)
    assert figures["n_hand_ua"] == pytest.approx(14.519, rel=1e-3)
    assert figures["p_hand_ua"] == pytest.approx(5.4571, rel=1e-3)
    assert figures["n_unit_ratio"] == pytest.approx(14.536 / 14.519, rel=1e-3)
    assert figures["p_unit_ratio"] == pytest.approx(5.4688 / 5.4571, rel=1e-3)


def test_hand_value_follows_the_condition(tmp_path, rows, capsys):
    # ss 85 C: beta 67.5548 uA/V2, VT 0.543526 V, so 0.8 * 33.7774 * 0.430958
    hot = figures_of(capsys, post_environ(tmp_path, rows, process="ss", temp="85"), rows)
    assert hot["n_hand_ua"] == pytest.approx(11.645, rel=1e-3)


def test_pair_ratio_is_first_over_second_in_both_orders(tmp_path, rows, capsys):
    high = figures_of(capsys, post_environ(tmp_path, rows, change={"i(vn2)": 102e-6, "i(vn5)": 100e-6}), rows)
    low = figures_of(capsys, post_environ(tmp_path, rows, change={"i(vn2)": 100e-6, "i(vn5)": 102e-6}), rows)
    assert high["n_pair_ratio"] == pytest.approx(1.02)
    assert low["n_pair_ratio"] == pytest.approx(1 / 1.02)
    assert high["p_pair_ratio"] == pytest.approx(1.0)


def test_pair_is_found_in_either_order(rows):
    units = units_post.read_units(rows / "nmos_row.spice")
    assert units_post.equal_pair(units, "nmos_row") == (2, 5)
    backward = dict(reversed(list(units.items())))
    assert units_post.equal_pair(backward, "nmos_row") == (2, 5)
    assert units_post.equal_pair(units_post.read_units(rows / "pmos_row.spice"), "pmos_row") == (4, 5)


def test_series_stack_is_not_a_pair_of_parallel_fingers():
    one = {"model": "sg13_hv_nmos", "sizes": {(1.0, 0.5): 6}, "nodes": {"N1_1_1", "N1_1_2"}}
    two = {"model": "sg13_hv_nmos", "sizes": {(1.0, 0.5): 6}, "nodes": set()}
    with pytest.raises(units_post.PostError, match="alike"):
        units_post.equal_pair({1: one, 2: two}, "row")


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
# The unit current of the deck on the schematic rows is compared with the
# refined law of the same fit, which is the fit's own sweep to 0.2%.

def refined_ua(role, vgs, corner="tt", temp=27):
    with open(TABLE, "rb") as handle:
        fits = tomllib.load(handle)["fit"]
    fit, = [fit for fit in fits if fit["role"] == role and fit["corner"] == corner and fit["temp_c"] == temp]
    root = sum(value * vgs ** power for power, value in enumerate(fit["refined"]))
    return fit["width_um"] / fit["length_um"] * root ** 2


def test_deck_on_the_schematic_agrees_with_the_fitted_sweep(tmp_path, rows, capsys):
    header = (f"units\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n.temp 27\n"
              f".include {rows / 'nmos_row.spice'}\n.include {rows / 'pmos_row.spice'}\n")
    body = (BENCHES / "units.spice").read_text().split("\n", 1)[1]
    ngspice.run(header + body, tmp_path, [], 120, name="units")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}
    figures = figures_of(capsys, environ, rows)
    assert figures["n1_ua"] == pytest.approx(refined_ua("nmos_mirror", 1.2), rel=0.005)
    assert figures["p1_ua"] == pytest.approx(refined_ua("pmos_mirror", 1.3), rel=0.005)
    assert figures["n_unit_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["p_unit_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["n_pair_ratio"] == pytest.approx(1.0, abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_data_fails(tmp_path, rows):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}
    with pytest.raises(units_post.PostError, match="missing"):
        units_post.main(environ, rows=rows)


@pytest.mark.parametrize("text", [
    "vgs_n i(vn1)\n1.2 nan\n",
    "vgs_n i(vn1)\n1.2 1e-6 2e-6\n",
    "vgs_n i(vn1)\n1.2 x\n",
    "vgs_n vgs_n\n1.2 1.2\n",
    "vgs_n i(vn1)\n1.2 1e-6\n1.2 1e-6\n",
    "",
])
def test_garbled_data_fails(tmp_path, text):
    path = tmp_path / units_post.DATA
    path.write_text(text)
    with pytest.raises(units_post.PostError):
        units_post.read_data(path)


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_PROCESS": "tt"},
    {"SIGNOFF_TEMP": "27"},
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "warm"},
])
def test_missing_condition_fails(environ):
    with pytest.raises(units_post.PostError):
        units_post.condition(environ)


def test_missing_folder_fails(rows):
    with pytest.raises(units_post.PostError, match="SIGNOFF_DIR"):
        units_post.main({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}, rows=rows)


def test_missing_column_fails(tmp_path, rows):
    environ = post_environ(tmp_path, rows, drop=("i(vp5)",))
    with pytest.raises(units_post.PostError, match=r"i\(vp5\)"):
        units_post.main(environ, rows=rows)


@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_unit_without_current_fails(tmp_path, rows, value):
    environ = post_environ(tmp_path, rows, change={"i(vn3)": value})
    with pytest.raises(units_post.PostError, match="unit 3"):
        units_post.main(environ, rows=rows)


def test_condition_without_a_fit_fails(tmp_path, rows):
    environ = post_environ(tmp_path, rows, temp="50")
    with pytest.raises(units_post.PostError, match="0 fits"):
        units_post.main(environ, rows=rows)


def test_row_without_a_fitted_unit_fails(tmp_path, rows):
    # unit 1 drawn at 8/9 has no fit, so no hand value
    text = (rows / "nmos_row.spice").read_text().replace("w=8u l=10u", "w=8u l=9u")
    changed = tmp_path / "rows"
    changed.mkdir()
    (changed / "nmos_row.spice").write_text(text)
    (changed / "pmos_row.spice").write_text((rows / "pmos_row.spice").read_text())
    environ = post_environ(tmp_path, changed)
    with pytest.raises(units_post.PostError, match="no unit has a fit"):
        units_post.main(environ, rows=changed)


def test_gate_below_threshold_fails():
    with pytest.raises(units_post.PostError, match="below"):
        units_post.hand_ua({"vt_v": 0.6, "width_um": 8, "length_um": 10, "beta_uav2": 90}, 0.5)


def test_missing_row_netlist_fails(tmp_path):
    with pytest.raises(units_post.PostError, match="missing"):
        units_post.read_units(tmp_path / "nmos_row.spice")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "nmos_row.spice"
    path.write_text(".subckt nmos_row D1 G1 S1 VSS\nXM1 D1 G1 S1 VSS sg13_hv_nmos w=8u\n.ends\n")
    with pytest.raises(units_post.PostError, match="w and l"):
        units_post.read_units(path)


def test_rows_take_unit_1_from_the_fit_table():
    assert layouts.NMOS_ROW[0] == layouts.fitted_unit("nmos_mirror") == (8.0, 10.0, 1, 1)
    assert layouts.PMOS_ROW[0] == layouts.fitted_unit("pmos_mirror") == (10.0, 10.0, 1, 1)


@pytest.mark.parametrize("change", ["role", "length"])
def test_fit_table_without_one_unit_fails(tmp_path, change):
    text = TABLE.read_text()
    if change == "role":
        text = text.replace('role       = "nmos_mirror"', 'role       = "other"')
    else:
        text = text.replace('role       = "nmos_mirror"\nmodel      = "sg13_hv_nmos"\nwidth_um   = 8.0\n'
                            'length_um  = 10.0', 'role       = "nmos_mirror"\nmodel      = "sg13_hv_nmos"\n'
                            'width_um   = 8.0\nlength_um  = 5.0', 1)
    table = tmp_path / "beta_vt.toml"
    table.write_text(text)
    with pytest.raises(layouts.GeneratorError, match="nmos_mirror"):
        layouts.fitted_unit("nmos_mirror", table)
