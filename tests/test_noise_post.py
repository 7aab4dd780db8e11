# ----------------------------------------------------------------------------
# test_noise_post.py    spectrum figures of the noise bench
# ----------------------------------------------------------------------------
import math
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_post_script

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
sys.path.insert(0, str(BENCHES))

import noise_post  # noqa: E402

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)

NOISE   = NOMINAL["noise"]
AT      = NOISE["at_hz"]
RATIO   = NOISE["corner_ratio"]
DECADES = round(math.log10(NOISE["stop_hz"] / NOISE["start_hz"]))
FREQ    = [NOISE["start_hz"] * 10 ** (k / NOISE["points_per_decade"])
           for k in range(DECADES * NOISE["points_per_decade"] + 1)]
WHITE   = (200e-9) ** 2
CORNER  = 440.0
GM      = 9.7e-6


def flicker(freq=FREQ):
    """Power density WHITE * (1 + CORNER / f) on the grid."""
    return [WHITE * (1 + CORNER / hz) for hz in freq]


def spectrum(power, freq=FREQ):
    """Frequency, input density and output density for a power density."""
    inoise = [math.sqrt(value) for value in power]
    return list(freq), inoise, [GM * value for value in inoise]


def figures(power):
    return noise_post.figures(*spectrum(power), AT, RATIO)


def write(folder, columns):
    lines = [" frequency        inoise_spectrum  onoise_spectrum"]
    lines += [f"{hz:.10e} {vn:.10e} {io:.10e}" for hz, vn, io in zip(*columns)]
    path = folder / noise_post.SPECTRUM
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    return run_post_script("noise_post.py", folder)


# ----------------------------------------------------------------------------
# Analytic spectra
# ----------------------------------------------------------------------------

def test_flicker_and_white_spectrum():
    """All four figures of WHITE * (1 + CORNER / f) with output GM times the input.

    The chord between the grid points at 398 and 501 Hz lies above the convex
    log-log curve, so the interpolated corner comes out 0.32% high; 1% is
    allowed.
    """
    power = flicker()
    result = figures(power)
    assert result["fc_hz"] == pytest.approx(CORNER, rel=0.01)
    assert result["vn_nv_rthz"] == pytest.approx(math.sqrt(WHITE * (1 + CORNER / AT)) * 1e9,
                                                 rel=1e-6)
    assert result["floor_nv_rthz"] == pytest.approx(math.sqrt(power[-1]) * 1e9, rel=1e-9)
    assert result["gain_uav"] == pytest.approx(GM * 1e6, rel=1e-9)


@pytest.mark.parametrize("rise, corner", [(2.01, True), (1.99, False)])
def test_first_point_just_inside_and_past_the_ratio(rise, corner):
    """A flat spectrum whose first point is rise times the floor has a corner only above 2."""
    power = [WHITE for _ in FREQ]
    power[0] = rise * WHITE
    if corner:
        result = figures(power)
        assert FREQ[0] < result["fc_hz"] < FREQ[1]
        assert result["floor_nv_rthz"] == pytest.approx(200.0)
    else:
        with pytest.raises(noise_post.PostError, match="no 1/f corner"):
            figures(power)


@pytest.mark.parametrize("deep_hz, shallow_hz", [(1e3, 1e6), (1e6, 1e3)])
def test_floor_is_the_deeper_of_two_dips(deep_hz, shallow_hz):
    """Dips to 100 and 150 nV/rtHz give a floor of 100, whichever comes first."""
    power = flicker()
    power[noise_post.point(FREQ, deep_hz)] = (100e-9) ** 2
    power[noise_post.point(FREQ, shallow_hz)] = (150e-9) ** 2
    assert figures(power)["floor_nv_rthz"] == pytest.approx(100.0)


def test_least_at_the_first_point_fails():
    rising = [WHITE * (1 + hz / 1e5) for hz in FREQ]
    with pytest.raises(noise_post.PostError, match="least at the first point"):
        figures(rising)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def replace(index, text):
    """Line index with the fields after its frequency changed to text."""
    def damage(lines):
        return lines[:index] + [lines[index].split()[0] + " " + text] + lines[index + 1:]
    return damage


def swap(first, second):
    def damage(lines):
        lines = list(lines)
        lines[first], lines[second] = lines[second], lines[first]
        return lines
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "missing"),
    (replace(20, "abc 1.0e-12"), "garbled"),
    (replace(20, "2.0e-07"), "garbled"),
    (replace(20, "nan 1.0e-12"), "garbled"),
    (replace(41, "0.0e+00 1.0e-12"), "input-referred noise is 0"),
    (replace(41, "2.0e-07 -1.0e-12"), "output noise is -1e-12"),
    (swap(20, 21), "not positive and rising"),
    (lambda lines: lines[:3], "fewer than three"),
    (lambda lines: lines[:41] + lines[42:], "no point at 10000 Hz"),
], ids=["missing", "word", "two fields", "nan", "zero input", "negative output",
        "not rising", "two rows", "no 10 kHz"])
def test_damaged_spectrum_fails(tmp_path, damage, message):
    path = write(tmp_path, spectrum(flicker()))
    lines = damage(path.read_text().splitlines())
    if lines:
        path.write_text("\n".join(lines) + "\n")
    else:
        path.unlink()
    with pytest.raises(noise_post.PostError, match=message):
        noise_post.figures(*noise_post.read_spectrum(path), AT, RATIO)


def test_whole_run_prints_the_figures(tmp_path):
    write(tmp_path, spectrum(flicker()))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["vn_nv_rthz", "floor_nv_rthz", "fc_hz", "gain_uav"]
    assert float(printed["gain_uav"]) == pytest.approx(9.7, rel=1e-5)
    assert float(printed["fc_hz"]) == pytest.approx(CORNER, rel=0.01)


@pytest.mark.parametrize("held", [False, True], ids=["missing", "zero input"])
def test_whole_run_fails_without_figures(tmp_path, held):
    """A missing file, or a zero input density at 10 kHz, stops the script with its message."""
    if held:
        freq, inoise, onoise = spectrum(flicker())
        inoise[noise_post.point(freq, AT)] = 0.0
        write(tmp_path, (freq, inoise, onoise))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("noise_post:"), result.stderr
    assert "vn_nv_rthz" not in result.stdout
