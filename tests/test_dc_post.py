# ----------------------------------------------------------------------------
# test_dc_post.py    linear window and Vx figures
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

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


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "dc_post.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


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


def test_window_stops_at_the_sweep_ends():
    linear = [GM * voltage for voltage in GRID]
    assert dc_post.window(GRID, linear, 0.05) == pytest.approx(1.78)


def test_vx_from_gm():
    result = dc_post.figures(*cubic(), IB, 0.05)
    assert result["vx_v"] == pytest.approx(4 * IB / GM, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_whole_run_prints_two_figures(tmp_path):
    write(tmp_path, cubic())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["window_v", "vx_v"]


def test_missing_sweep_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, cubic())
    path = tmp_path / dc_post.SWEEP
    lines = path.read_text().splitlines()
    lines[10] = "-8.1e-01"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr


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
