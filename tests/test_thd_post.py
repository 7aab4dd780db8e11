# ----------------------------------------------------------------------------
# test_thd_post.py    harmonics of the thd bench
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import bench_deck, budget_rows, run_post_script, schematic_deck
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
sys.path.insert(0, str(BENCHES))

import thd_post  # noqa: E402

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)

FREQ = NOMINAL["stimulus"]["freq_hz"]
POINTS = NOMINAL["thd"]["points"]
KEPT = NOMINAL["thd"]["kept_periods"]
PEAK = 3e-6


def wave(lines=None, periods=KEPT, points=POINTS, start=1e-3, offset=1e-9, drift=0.0):
    """A fundamental of PEAK plus lines {harmonic: (ratio, phase)} on the bench's grid."""
    lines = lines or {}
    time, current = [], []
    for index in range(periods * points + 1):
        t = start + index / (points * FREQ)
        angle = 2 * math.pi * FREQ * (t - start)
        value = offset + PEAK * math.sin(angle) + drift * PEAK * math.exp(-(t - start) * FREQ)
        for harmonic, (ratio, phase) in lines.items():
            value += ratio * PEAK * math.sin(harmonic * angle + phase)
        time.append(t)
        current.append(value)
    return time, current


def write(folder, pair):
    lines = [" time              vout#branch"] + [f"{t:.10e} {i:.10e}" for t, i in zip(*pair)]
    (folder / thd_post.WAVE).write_text("\n".join(lines) + "\n")


def run_post(folder):
    return run_post_script("thd_post.py", folder)


# ----------------------------------------------------------------------------
# Analytic signals
# ----------------------------------------------------------------------------

def test_third_harmonic_40_db_down():
    figures = thd_post.figures(*wave({3: (0.01, 0.7)}), FREQ)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["hd3_db"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["hd2_db"] < -200
    assert figures["fund_ua"] == pytest.approx(PEAK * 1e6, rel=1e-9)


def test_lines_add_as_powers():
    # -40 dB and -50 dB together give 10 log10(1e-4 + 1e-5), not a sum of amplitudes
    figures = thd_post.figures(*wave({2: (10 ** (-50 / 20), 0.0), 3: (0.01, 1.0)}), FREQ)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1.1e-4), abs=1e-6)
    assert figures["hd2_db"] == pytest.approx(-50.0, abs=1e-6)


def test_harmonic_9_counts_and_10_does_not():
    ninth = thd_post.figures(*wave({9: (0.01, 0.0)}), FREQ)
    tenth = thd_post.figures(*wave({10: (0.01, 0.0)}), FREQ)
    assert ninth["thd_db"] == pytest.approx(-40.0, abs=1e-6)
    assert tenth["thd_db"] < -200


def test_sign_and_phase_of_the_wave_do_not_matter():
    time, current = wave({3: (0.01, 0.3)})
    inverted = thd_post.figures(time, [-value for value in current], FREQ)
    assert inverted["thd_db"] == pytest.approx(-40.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_whole_run_prints_the_figures(tmp_path):
    write(tmp_path, wave({3: (0.01, 0.0)}))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["thd_db", "hd2_db", "hd3_db", "fund_ua"]
    assert float(printed["thd_db"]) == pytest.approx(-40.0, abs=1e-4)


def test_missing_wave_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, wave())
    path = tmp_path / thd_post.WAVE
    lines = path.read_text().splitlines()
    lines[20] = lines[20].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr


def test_part_of_a_period_fails():
    time, current = wave()
    with pytest.raises(thd_post.PostError, match="whole number"):
        thd_post.figures(time[:-5], current[:-5], FREQ)


def test_uneven_grid_fails():
    time, current = wave()
    time[100] += 0.3 / (POINTS * FREQ)
    with pytest.raises(thd_post.PostError, match="uniform grid"):
        thd_post.figures(time, current, FREQ)


def test_too_few_points_per_period_fails():
    with pytest.raises(thd_post.PostError, match="cannot hold"):
        thd_post.figures(*wave(points=18), FREQ)


def test_one_period_fails():
    with pytest.raises(thd_post.PostError, match="one period"):
        thd_post.figures(*wave(periods=1), FREQ)


def test_drift_just_past_the_limit_fails():
    # exp(-t/T) falls by at most 1 - 1/e of its start from one period to the next
    change = 1 - math.exp(-1)
    inside = wave(drift=0.9 * thd_post.SETTLED / change)
    outside = wave(drift=1.1 * thd_post.SETTLED / change)
    thd_post.figures(*inside, FREQ)
    with pytest.raises(thd_post.PostError, match="not settled"):
        thd_post.figures(*outside, FREQ)


def test_no_fundamental_fails():
    time, _ = wave()
    with pytest.raises(thd_post.PostError, match="no fundamental"):
        thd_post.figures(time, [1e-9 for _ in time], FREQ)
    third = [1e-9 + PEAK * math.sin(3 * 2 * math.pi * FREQ * (t - time[0])) for t in time]
    with pytest.raises(thd_post.PostError, match="no fundamental"):
        thd_post.figures(time, third, FREQ)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_params(text):
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))


def test_deck_follows_nominal():
    text = (BENCHES / "thd.spice").read_text()
    values = deck_params(text)
    assert float(values["peak"]) == NOMINAL["stimulus"]["peak_v"]
    assert values["freq"] == f"{NOMINAL['stimulus']['freq_hz'] / 1000:g}k"
    assert int(values["settle"]) == NOMINAL["thd"]["settle_periods"]
    assert int(values["kept"]) == KEPT
    assert int(values["points"]) == POINTS
    assert float(values["vout"]) == NOMINAL["bias"]["vout_v"]
    assert re.search(r"^\.option method=gear$", text, re.MULTILINE)
    assert re.search(r"^vd\s+VD\s+0\s+dc 0 sin\(0 \{peak\} \{freq\}\)$", text, re.MULTILINE)
    assert "wrdata thd.txt vout#branch" in text


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

FOURIER_LINE = re.compile(r"^\s*(\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def test_post_agrees_with_ngspice_fourier(tmp_path, schematic_netlist):
    """thd_db, hd2_db and hd3_db against ngspice's own fourier of the same run.

    fourier takes the last period only, on its own grid of 200 points with
    linear interpolation, so 0.1 dB is allowed; a factor of 2 in amplitude
    is 6 dB.
    """
    head = (f"thd check\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {schematic_netlist}\n")
    bench = bench_deck("thd").split("\n", 1)[1]
    assert bench.count("wrdata thd.txt vout#branch\n") == 1
    extra = ("wrdata thd.txt vout#branch\nsetplot tran1\nset nfreqs=10\n"
             f"fourier {FREQ:g} vout#branch\n")
    folder = tmp_path / "thd"
    ngspice.prepare_folder(folder)
    (folder / "thd.spice").write_text(head + bench.replace("wrdata thd.txt vout#branch\n", extra))
    done = subprocess.run(["ngspice", "-b", "thd.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, PDK=ngspice.KIT))
    assert done.returncode == 0, done.stdout[-2000:]
    log = done.stdout

    thd_percent = float(re.search(r"THD:\s*(\S+)\s*%", log).group(1))
    table = [FOURIER_LINE.match(line).groups() for line in log.splitlines()
             if FOURIER_LINE.match(line)]
    norm = {int(row[0]): float(row[4]) for row in table}
    magnitude = {int(row[0]): float(row[2]) for row in table}
    assert sorted(norm) == list(range(10))

    time, current = thd_post.read_sweep(folder / thd_post.WAVE)
    figures = thd_post.figures(time, current, FREQ)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(thd_percent / 100), abs=0.1)
    assert figures["hd2_db"] == pytest.approx(20 * math.log10(norm[2]), abs=0.1)
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(norm[3]), abs=0.1)
    assert figures["fund_ua"] == pytest.approx(magnitude[1] * 1e6, rel=0.005)


# ----------------------------------------------------------------------------
# Hand analysis
# ----------------------------------------------------------------------------

def test_thd_against_the_hand_value(tmp_path, schematic_netlist):
    """thd_db on the schematic at tt 27 C against the budget table's THD.

    The hand THD takes ideal mirrors and the quad's law at one source-bulk
    voltage, so it is held to 4.5 dB either way. A factor of 2 in distortion
    amplitude is 6 dB and lies outside.
    """
    folder = tmp_path / "thd"
    ngspice.run(schematic_deck("thd", schematic_netlist, 27), folder, [], 300, name="thd")
    figures = thd_post.figures(*thd_post.read_sweep(folder / thd_post.WAVE), FREQ)
    assert figures["thd_db"] == pytest.approx(budget_rows()["tt", 27].thd_db, abs=4.5)
