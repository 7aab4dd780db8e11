# ----------------------------------------------------------------------------
# test_dc_post.py    linear window and Vx figures
# ----------------------------------------------------------------------------
import math
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import bench_deck, run_post_script, sizes, units_of
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
sys.path.insert(0, str(BENCHES))

import dc_post  # noqa: E402

GM = 9.7e-6
IB = 1.42e-6
GRID = [round(-0.9 + 0.01 * index, 2) for index in range(181)]


def cubic(positive_edge=0.4, negative_edge=0.4):
    """Iout = Gm (V + c V^3), with c set on each side so that the incremental
    Gm leaves the 5% band exactly at the given edge."""
    current = []
    for voltage in GRID:
        edge = positive_edge if voltage >= 0 else negative_edge
        current.append(GM * (voltage + 0.05 / (3 * edge ** 2) * voltage ** 3))
    return GRID, current


def write(folder, pair):
    lines = [" v-sweep         i(vout)"] + [f"{v:.8e} {i:.8e}" for v, i in zip(*pair)]
    (folder / dc_post.SWEEP).write_text("\n".join(lines) + "\n")


def bias_file(folder, text):
    path = folder / dc_post.BIAS
    path.write_text(text)
    return path


def run_post(folder):
    return run_post_script("dc_post.py", folder)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_window_of_a_cubic():
    assert dc_post.window(*cubic(), 0.05) == pytest.approx(0.8, abs=0.01)


def test_window_edge_just_either_side_of_the_band():
    # The band is 5%; an edge just inside 0.5 V or just outside it moves the span.
    inside = dc_post.window(*cubic(0.495, 0.495), 0.05)
    outside = dc_post.window(*cubic(0.505, 0.505), 0.05)
    assert inside < 1.0 < outside


def test_narrow_side_in_both_orders():
    first = dc_post.window(*cubic(0.3, 0.6), 0.05)
    second = dc_post.window(*cubic(0.6, 0.3), 0.05)
    assert first == pytest.approx(0.9, abs=0.01)
    assert second == pytest.approx(0.9, abs=0.01)


def test_window_that_never_closes_fails():
    linear = [GM * voltage for voltage in GRID]
    with pytest.raises(dc_post.PostError, match="does not close"):
        dc_post.window(GRID, linear, 0.05)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_one_open_side_fails(side):
    # The other side closes at 0.4 V; the open side is linear to the end.
    voltages, current = cubic()
    opened = [GM * voltage if (voltage > 0) == (side == "positive") else value
              for voltage, value in zip(voltages, current)]
    with pytest.raises(dc_post.PostError, match=f"{side} end"):
        dc_post.window(voltages, opened, 0.05)


def test_edge_on_the_last_inner_point_closes():
    # A cubic whose edges fall at 0.885 V closes one step before the ends.
    assert dc_post.window(*cubic(0.885, 0.885), 0.05) == pytest.approx(1.77, abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_whole_run_prints_two_figures(tmp_path):
    write(tmp_path, cubic())
    bias_file(tmp_path, f"applied_ib = {IB:e}\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["window_v", "vx_v"]


def test_missing_sweep_fails(tmp_path):
    bias_file(tmp_path, f"applied_ib = {IB:e}\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, cubic())
    bias_file(tmp_path, f"applied_ib = {IB:e}\n")
    path = tmp_path / dc_post.SWEEP
    lines = path.read_text().splitlines()
    lines[10] = "-8.1e-01"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr


def test_vx_takes_ib_from_the_applied_bias(tmp_path, capsys):
    write(tmp_path, cubic())
    printed = []
    for ib in (IB, 2 * IB):
        bias_file(tmp_path, f"applied_ib = {ib:e}\n")
        dc_post.main({"SIGNOFF_DIR": str(tmp_path)})
        lines = capsys.readouterr().out.splitlines()
        printed.append(dict(line.split(" = ") for line in lines))
    gm = dc_post.gm_at_zero(*cubic())
    assert float(printed[0]["vx_v"]) == pytest.approx(4 * IB / gm, rel=1e-5)
    assert float(printed[1]["vx_v"]) == pytest.approx(2 * float(printed[0]["vx_v"]), rel=1e-5)


@pytest.mark.parametrize("text, error", [
    (None, "missing"),
    ("", "expected one line"),
    ("ib = 1.4e-06\n", "expected one line"),
    ("applied_ib = 1.4e-06\napplied_ib = 1.4e-06\n", "expected one line"),
    ("applied_ib = 1.4u\n", "not a number"),
    ("applied_ib = nan\n", "not positive"),
    ("applied_ib = 0\n", "not positive"),
    ("applied_ib = -1e-6\n", "not positive"),
])
def test_bad_bias_file_fails(tmp_path, text, error):
    write(tmp_path, cubic())
    if text is not None:
        bias_file(tmp_path, text)
    with pytest.raises(dc_post.PostError, match=error):
        dc_post.main({"SIGNOFF_DIR": str(tmp_path)})


def test_sweep_without_zero_fails():
    shifted = [voltage + 0.005 for voltage in GRID]
    with pytest.raises(dc_post.PostError):
        dc_post.gm_at_zero(shifted, [GM * voltage for voltage in shifted])


def test_falling_current_fails():
    with pytest.raises(dc_post.PostError):
        dc_post.gm_at_zero(GRID, [-GM * voltage for voltage in GRID])


def test_flat_current_fails():
    with pytest.raises(dc_post.PostError):
        dc_post.gm_at_zero(GRID, [0.0 for _ in GRID])
    assert math.isfinite(dc_post.gm_at_zero(*cubic()))


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def test_vx_agrees_with_the_overdrive_of_m3(tmp_path, schematic_netlist):
    """vx_v of the dc bench against Vgs3 - VT3 from the operating point.

    The first unit of M3 sits at S1, whose source-bulk voltage sets the
    threshold of the whole stack. A factor of sqrt(2) either way is far
    outside 15%.
    """
    netlist = schematic_netlist
    unit = units_of("M3")[0]
    assert unit[4] == "S1"
    with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
        nominal = tomllib.load(handle)
    ib, vcm = sizes("ib", "vcm_full")
    head = (f"dc check\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {netlist}\n")

    bench = bench_deck("dc").split("\n", 1)[1]
    sweep_folder = tmp_path / "dc"
    ngspice.run(head + bench, sweep_folder, ["gm_uav"], 60, name="dc")
    sweep, current = dc_post.read_sweep(sweep_folder / dc_post.SWEEP, dc_post.HEADER)
    assert dc_post.read_bias(sweep_folder / dc_post.BIAS) == pytest.approx(ib, rel=1e-6)
    vx = dc_post.figures(sweep, current, ib, nominal["dc"]["band"])["vx_v"]

    # the operating point at the common mode of the full I_B sweep
    circuit = bench_deck("op").split("\n", 1)[1].split(".control")[0]
    centred = circuit.replace("{vcm ", "{vcm_full ")
    assert centred.count("{vcm_full ") == 2
    deck = (head + centred + ".control\nop\n"
            "let vcm_v = v(inp)\nprint vcm_v\n"
            f"let vov3_v = v(inn) - v(xdut.s1) - @n.xdut.x{unit[0].lower()}.nsg13_hv_nmos[vth]\n"
            "print vov3_v\n.endc\n.end\n")
    result = ngspice.run(deck, tmp_path / "op", ["vcm_v", "vov3_v"], 60, name="op")
    assert result["vcm_v"] == pytest.approx(vcm, abs=1e-9)
    overdrive = result["vov3_v"]
    assert 0.3 < overdrive < 1.0
    assert vx == pytest.approx(overdrive, rel=0.15)
