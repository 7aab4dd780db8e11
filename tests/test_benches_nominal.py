# ----------------------------------------------------------------------------
# test_benches_nominal.py    benches against the nominal conditions
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
BENCHES = CELL / "benches"

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck(name):
    return (BENCHES / f"{name}.spice").read_text()


def params(text):
    return {name: number(value)
            for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE)}


def schematic():
    spec = importlib.util.spec_from_file_location("schematic", CELL / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def aspect(module, name):
    for device, _, _, _, _, width, length, series, parallel in module.DEVICES:
        if device == name:
            return width * parallel / (length * series)
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["op", "dc", "out"])
def test_deck_shape(name):
    text = deck(name)
    assert not text.startswith(("*", ".")), "the first line must be a title"
    assert re.search(r"^Xdut VDD VSS INP INN OUT IBIAS transconductor$", text, re.MULTILINE)
    assert re.search(r"^vdd\s+VDD\s+0\s+\{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^ibias\s+VDD\s+IBIAS\s+\{ib\b", text, re.MULTILINE)
    assert "set num_threads=1" in text
    assert params(text)["ib"] == pytest.approx(NOMINAL["bias"]["ib_a"])


def test_symmetric_drive():
    op = deck("op")
    assert re.search(r"^vinp\s+INP\s+0\s+\{vcm \+ vdiff/2\}$", op, re.MULTILINE)
    assert re.search(r"^vinn\s+INN\s+0\s+\{vcm - vdiff/2\}$", op, re.MULTILINE)
    for name in ("dc", "out"):
        text = deck(name)
        assert re.search(r"^einp\s+INP\s+CM\s+VD 0\s+0\.5$", text, re.MULTILINE)
        assert re.search(r"^einn\s+INN\s+CM\s+VD 0\s+-0\.5$", text, re.MULTILINE)


# ----------------------------------------------------------------------------
# op
# ----------------------------------------------------------------------------

def test_op_conditions():
    values = params(deck("op"))
    assert values["vcm"] == pytest.approx(NOMINAL["bias"]["vcm_v"])
    assert values["vout"] == pytest.approx(NOMINAL["bias"]["vout_v"])
    assert values["vdiff"] == 0


# ----------------------------------------------------------------------------
# dc
# ----------------------------------------------------------------------------

def test_dc_sweeps_follow_nominal():
    text = deck("dc")
    dc = NOMINAL["dc"]
    assert params(text)["vout"] == pytest.approx(NOMINAL["bias"]["vout_v"])
    scales = [float(value) for value in re.findall(r"^alterparam ibscale\s*=\s*(\S+)", text, re.MULTILINE)]
    centres = [float(value) for value in re.findall(r"^alterparam vcm\s*=\s*(\S+)", text, re.MULTILINE)]
    sweeps = re.findall(r"^dc vd (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    assert scales == dc["ib_scale"]
    assert centres == pytest.approx(dc["vcm_v"])
    assert len(sweeps) == len(scales)
    for (start, stop, step), vmax in zip(sweeps, dc["vmax_v"]):
        assert float(start) == -vmax and float(stop) == vmax
        assert round(2 * vmax / float(step)) + 1 == dc["points"]
    assert params(text)["vcm"] == pytest.approx(dc["vcm_v"][-1])


def test_dc_gm_uses_the_points_beside_zero():
    centre = (NOMINAL["dc"]["points"] - 1) // 2
    text = deck("dc")
    pairs = re.findall(r"current\[(\d+)\] - current\[(\d+)\]", text)
    inputs = re.findall(r"input\[(\d+)\] - input\[(\d+)\]", text)
    assert len(pairs) == len(inputs) == len(NOMINAL["dc"]["ib_scale"])
    for match in pairs + inputs:
        assert [int(index) for index in match] == [centre + 1, centre - 1]


def test_dc_common_modes_are_hand_centres():
    hand, dc = NOMINAL["hand"], NOMINAL["dc"]
    module = schematic()
    beta1 = aspect(module, "M1")
    ratio_11 = math.sqrt(beta1 / aspect(module, "M11"))
    ratio_15 = math.sqrt(aspect(module, "M3") / aspect(module, "M15"))
    ratio_5 = math.sqrt(beta1 / (aspect(module, "M5") / hand["kp_ratio"]))
    vdd = NOMINAL["bias"]["vdd_v"]
    for scale, vcm, vmax in zip(dc["ib_scale"], dc["vcm_v"], dc["vmax_v"]):
        vx = hand["vx_v"] * math.sqrt(scale)
        low = hand["vtn_v"] + 1.5 * vx + vx * max(ratio_15, 2 * ratio_11)
        high = vdd - hand["vtp_v"] + hand["vtn_v"] - 0.5 * vx - 2 * vx * ratio_5
        assert vcm == pytest.approx((low + high) / 2, abs=0.006)
        assert vmax == pytest.approx(1.5 * vx, rel=0.05)


# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------

def test_out_sweeps_follow_nominal():
    text = deck("out")
    out = NOMINAL["out"]
    assert params(text)["vcm"] == pytest.approx(NOMINAL["bias"]["vcm_v"])
    inputs = [float(value) for value in re.findall(r"^alter vd dc=(\S+)$", text, re.MULTILINE)]
    assert inputs == out["vdiff_v"]
    assert max(abs(value) for value in inputs) == NOMINAL["stimulus"]["peak_v"]
    sweeps = re.findall(r"^dc vout (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    assert sweeps == [tuple(f"{value:g}" for value in out["sweep_v"] + [out["step_v"]])] * 3
    assert re.search(r"^vout\s+OUT\s+0\s+(\S+)$", text, re.MULTILINE).group(1) == f"{out['centre_v']:g}"
    assert out["centre_v"] == NOMINAL["bias"]["vout_v"]
    assert out["sweep_v"][0] < out["range_v"][0] and out["sweep_v"][1] > out["range_v"][1]
