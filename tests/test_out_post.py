# ----------------------------------------------------------------------------
# test_out_post.py    output resistance and compliance figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
sys.path.insert(0, str(BENCHES))

import out_post  # noqa: E402

IB = 1.42e-6
BAND = 0.01 * IB
CENTRE = 1.65
GRID = [round(0.2 + 0.01 * index, 2) for index in range(311)]


# ----------------------------------------------------------------------------
# Made-up sweeps
# ----------------------------------------------------------------------------

def sweep(resistance=1e10, low_edge=0.5, high_edge=3.0, dip_at=None, dip=1e7):
    """Current out of OUT with a set resistance, and steps just past each edge.

    Beyond an edge the current moves by 1.5 times the band at the first grid
    point, so each edge lies within one step of the given voltage.
    """
    current = []
    for voltage in GRID:
        value = -(voltage - CENTRE) / resistance
        if voltage < low_edge:
            value += 1.5 * BAND * (1 + 100 * (low_edge - voltage))
        if voltage > high_edge:
            value -= 1.5 * BAND * (1 + 100 * (voltage - high_edge))
        if dip_at is not None and abs(voltage - dip_at) < 0.005:
            value -= 0.01 / dip
        current.append(value)
    return GRID, current


def figures(*sweeps):
    return out_post.figures(list(sweeps), IB, 1.2, 2.7, CENTRE, 0.01)


def write(folder, name, sweep_pair):
    lines = [" v-sweep         i(vout)"]
    lines += [f"{v:.8e} {i:.8e}" for v, i in zip(*sweep_pair)]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "out_post.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_resistance_just_either_side_of_100_megohm():
    assert figures(sweep(resistance=99.5e6))["rout_mohm"] < 100
    assert figures(sweep(resistance=100.5e6))["rout_mohm"] > 100


def test_low_edge_just_either_side_of_1v2():
    assert figures(sweep(low_edge=1.205))["vlow_v"] > 1.2
    assert figures(sweep(low_edge=1.195))["vlow_v"] < 1.2


def test_high_edge_just_either_side_of_2v7():
    assert figures(sweep(high_edge=2.695))["vhigh_v"] < 2.7
    assert figures(sweep(high_edge=2.705))["vhigh_v"] > 2.7


def test_resistance_counts_only_inside_the_range():
    assert figures(sweep(dip_at=1.15))["rout_mohm"] > 1000
    assert figures(sweep(dip_at=1.25))["rout_mohm"] < 100
    assert figures(sweep(dip_at=2.75))["rout_mohm"] > 1000
    assert figures(sweep(dip_at=2.65))["rout_mohm"] < 100


def test_edges_stop_at_the_sweep_ends():
    result = figures(sweep(low_edge=0.0, high_edge=4.0))
    assert result["vlow_v"] == GRID[0] and result["vhigh_v"] == GRID[-1]


# ----------------------------------------------------------------------------
# Worst of three in both orders
# ----------------------------------------------------------------------------

def test_least_resistance_in_both_orders():
    low, high = sweep(resistance=2e8), sweep(resistance=5e8)
    assert figures(low, high)["rout_mohm"] == pytest.approx(200, rel=1e-3)
    assert figures(high, low)["rout_mohm"] == pytest.approx(200, rel=1e-3)


def test_highest_low_edge_in_both_orders():
    early, late = sweep(low_edge=0.6), sweep(low_edge=0.9)
    assert figures(early, late)["vlow_v"] == pytest.approx(0.9, abs=0.01)
    assert figures(late, early)["vlow_v"] == pytest.approx(0.9, abs=0.01)


def test_lowest_high_edge_in_both_orders():
    early, late = sweep(high_edge=2.8), sweep(high_edge=3.1)
    assert figures(early, late)["vhigh_v"] == pytest.approx(2.8, abs=0.01)
    assert figures(late, early)["vhigh_v"] == pytest.approx(2.8, abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_whole_run_prints_three_figures(tmp_path):
    for name in out_post.SWEEPS:
        write(tmp_path, name, sweep())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["rout_mohm", "vlow_v", "vhigh_v"]


def test_missing_sweep_fails(tmp_path):
    for name in out_post.SWEEPS[:2]:
        write(tmp_path, name, sweep())
    result = run_post(tmp_path)
    assert result.returncode != 0 and "out_minus.txt" in result.stderr


def test_garbled_line_fails(tmp_path):
    for name in out_post.SWEEPS:
        write(tmp_path, name, sweep())
    path = tmp_path / out_post.SWEEPS[1]
    lines = path.read_text().splitlines()
    lines[40] = "1.2e+00 nan"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr


def test_short_sweep_fails():
    with pytest.raises(out_post.PostError):
        out_post.least_resistance(GRID[100:200], [0.0] * 100, 1.2, 2.7)


def test_unset_folder_fails():
    with pytest.raises(out_post.PostError):
        out_post.main({})


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def test_resistance_agrees_with_ac_admittance():
    made = subprocess.run(["make", "-s", "netlist"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    netlist = ROOT / "build" / "netlist" / "transconductor.spice"
    if made.returncode != 0 or not netlist.is_file():
        pytest.fail(f"make netlist failed:\n{made.stdout}{made.stderr}")

    bench = (BENCHES / "out.spice").read_text()
    body, control = bench.split(".control")
    head = (f"out check\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {netlist}\n")
    circuit = body.split("\n", 1)[1]
    folder = ROOT / "build" / "sim" / "out_check"

    ngspice.run(head + circuit + ".control" + control, folder, [], 60, name="dc")
    voltages, currents = out_post.read_sweep(folder / "out_zero.txt")
    at_centre = min(out_post.resistances(voltages, currents),
                    key=lambda pair: abs(pair[0] - CENTRE))
    from_dc = at_centre[1]

    small_signal = circuit.replace("vout  OUT   0     1.65", "vout  OUT   0     dc 1.65 ac 1")
    assert small_signal != circuit
    ac = (head + small_signal + ".control\nac lin 1 1 1\n"
          "let rout_mohm = 1 / abs(real(i(vout))) / 1e6\nprint rout_mohm\n.endc\n.end\n")
    from_ac = ngspice.run(ac, folder, ["rout_mohm"], 60, name="ac")["rout_mohm"] * 1e6
    assert 1 / 1.5 < from_dc / from_ac < 1.5
