# ----------------------------------------------------------------------------
# test_fit.py    square-law fit and table of the hv units
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "transconductor" / "beta_vt.toml"


def load_fit():
    spec = importlib.util.spec_from_file_location("fit", ROOT / "cells" / "transconductor" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load_fit()

GRID = [round(0.3 + 0.005 * index, 3) for index in range(501)]


def square_law(beta=50.0, vt=0.7):
    vgs = [v for v in GRID if v > vt]
    return vgs, [beta / 2 * (v - vt) ** 2 for v in vgs]


# ----------------------------------------------------------------------------
# Fit of made-up sweeps
# ----------------------------------------------------------------------------

def test_square_law_recovers_beta_and_vt():
    result = fit.fit_sweep(*square_law(), 1.0, 40.0)
    assert result["beta_uav2"] == pytest.approx(50.0, rel=1e-6)
    assert result["vt_v"] == pytest.approx(0.7, rel=1e-6)
    assert result["refined"][2:] == pytest.approx([0.0] * (fit.REFINED_DEGREE - 1), abs=1e-6)
    assert result["square_rms_pct"] < 1e-6
    assert result["points"] == sum(1 <= d <= 40 for d in square_law()[1])


def test_polynomial_law_recovers_its_coefficients():
    known = [-2.0, 3.0, 0.8, -0.2, 0.05]
    vgs = GRID[100:]
    density = [fit.evaluate(known, v) ** 2 for v in vgs]
    result = fit.fit_sweep(vgs, density, 1.0, 60.0)
    assert result["refined"] == pytest.approx(known, rel=1e-5, abs=1e-6)
    assert result["refined_rms_pct"] < 1e-6
    assert result["square_rms_pct"] > 0.1


def test_ten_points_pass_and_nine_fail():
    vgs, density = square_law()
    low = density[20]
    assert fit.fit_sweep(vgs, density, low, density[29])["points"] == 10
    with pytest.raises(fit.FitError, match="9 points"):
        fit.fit_sweep(vgs, density, low, density[28], "quad at tt 27 C")


def test_sweep_must_reach_both_ends():
    vgs, density = square_law()
    fit.fit_sweep(vgs, density, density[0], density[-1])
    with pytest.raises(fit.FitError, match="stops below the top"):
        fit.fit_sweep(vgs, density, density[0], density[-1] * (1 + 1e-9))
    with pytest.raises(fit.FitError, match="starts above the bottom"):
        fit.fit_sweep(vgs[5:], density[5:], density[4], density[-1])


def test_falling_sweep_fails():
    vgs, density = square_law()
    with pytest.raises(fit.FitError, match="quad at ss 85 C: square law slope"):
        fit.fit_sweep(vgs, density[::-1], 1.0, 40.0, "quad at ss 85 C")


def test_refined_law_that_turns_over_fails():
    # sqrt(density) peaks inside the range, while the line through it still rises
    vgs = GRID[:201]
    density = [(1 + 4 * (v - 0.3) - 2.5 * (v - 0.3) ** 2) ** 2 for v in vgs]
    with pytest.raises(fit.FitError, match="refined law slope"):
        fit.fit_sweep(vgs, density, min(density), max(density))


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------

COLUMNS = ["i(vmeter_quad)", "i(vmeter_pmos_mirror)"]


def write_sweep(path, header=" v-sweep i(vmeter_quad) i(vmeter_pmos_mirror)", rows=None):
    rows = rows or ["3.00000000e-01 1.0e-12 2.0e-12", "3.05000000e-01 1.1e-12 2.1e-12"]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_sweep_file_reads(tmp_path):
    vgs, columns = fit.read_sweep(write_sweep(tmp_path / "sweep.txt"), COLUMNS)
    assert vgs == [0.3, 0.305]
    assert columns["i(vmeter_pmos_mirror)"] == [2.0e-12, 2.1e-12]


@pytest.mark.parametrize("row", ["3.05e-01 1.1e-12 abc", "3.05e-01 1.1e-12", "3.05e-01 nan 2e-12"])
def test_garbled_sweep_line_fails(tmp_path, row):
    path = write_sweep(tmp_path / "sweep.txt", rows=["3.0e-01 1.0e-12 2.0e-12", row])
    with pytest.raises(fit.FitError, match="garbled line 3"):
        fit.read_sweep(path, COLUMNS)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_sweep(tmp_path / "sweep.txt", COLUMNS)


def test_missing_sweep_column_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", header=" v-sweep i(vmeter_quad) i(vmeter_other)")
    with pytest.raises(fit.FitError, match=r"no column i\(vmeter_pmos_mirror\)"):
        fit.read_sweep(path, COLUMNS)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_committed_table_holds_every_role_and_condition():
    table = fit.read_table(TABLE)
    assert len(table) == len(fit.ROLES) * 15
    assert {role for role, _, _ in table} == {row[0] for row in fit.ROLES}
    assert all(math.isfinite(entry["beta_uav2"]) and entry["beta_uav2"] > 0
               for entry in table.values())


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_table(tmp_path / "beta_vt.toml")


def test_missing_field_fails(tmp_path):
    text = TABLE.read_text()
    line = next(line for line in text.splitlines() if line.startswith("vt_v"))
    (tmp_path / "beta_vt.toml").write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(fit.FitError, match="missing.*vt_v"):
        fit.read_table(tmp_path / "beta_vt.toml")


def test_duplicate_entry_fails(tmp_path):
    text = TABLE.read_text()
    first = text[text.index("[[fit]]"):text.index("[[fit]]", text.index("[[fit]]") + 1)]
    (tmp_path / "beta_vt.toml").write_text(text + "\n" + first)
    with pytest.raises(fit.FitError, match="second entry"):
        fit.read_table(tmp_path / "beta_vt.toml")


def test_missing_entry_fails(tmp_path):
    text = TABLE.read_text()
    last = text.rindex("[[fit]]")
    (tmp_path / "beta_vt.toml").write_text(text[:last])
    with pytest.raises(fit.FitError, match="no entry for"):
        fit.read_table(tmp_path / "beta_vt.toml")


@pytest.mark.parametrize("line, other", [
    ("length_um  = 10.0", "length_um  = 5.0"),
    ("width_um   = 8.0", "width_um   = 8.1"),
    ("series     = 1", "series     = 2"),
])
def test_entry_for_another_unit_fails(tmp_path, line, other):
    text = TABLE.read_text()
    at = text.index(line, text.index('role       = "nmos_mirror"'))
    (tmp_path / "beta_vt.toml").write_text(text[:at] + other + text[at + len(line):])
    with pytest.raises(fit.FitError, match="nmos_mirror.*another unit"):
        fit.read_table(tmp_path / "beta_vt.toml")


def test_non_finite_number_fails(tmp_path):
    text = TABLE.read_text()
    line = next(line for line in text.splitlines() if line.startswith("beta_uav2"))
    (tmp_path / "beta_vt.toml").write_text(text.replace(line, "beta_uav2  = nan", 1))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.read_table(tmp_path / "beta_vt.toml")


# ----------------------------------------------------------------------------
# Regeneration
# ----------------------------------------------------------------------------

def test_regenerated_table_is_identical(tmp_path):
    fit.main([str(tmp_path / "runs"), "--table", str(tmp_path / "beta_vt.toml")])
    assert (tmp_path / "beta_vt.toml").read_bytes() == TABLE.read_bytes()
    assert len(list((tmp_path / "runs").iterdir())) == 15
