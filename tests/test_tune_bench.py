# ----------------------------------------------------------------------------
# test_tune_bench.py    tune bench against the hand Gm
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from conftest import NOMINAL, schematic_deck, sizes
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
sys.path.insert(0, str(CELL))

import hand  # noqa: E402

TEMP = 27
FIGURES = ["gm_low_uav", "gm_high_uav", "gm_ratio"]


def deck_text():
    return (CELL / "benches" / "tune.spice").read_text()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_steps_follow_nominal():
    text = deck_text()
    tune = NOMINAL["tune"]
    scale = re.search(r"^\.param ibscale = \{step == 0 \? (\S+) : (\S+)\}$", text, re.MULTILINE)
    assert [float(scale.group(1)), float(scale.group(2))] == tune["ib_scale"]
    assert tune["ib_scale"][1] / tune["ib_scale"][0] == 16
    assert re.findall(r"^alterparam step = (\d)$", text, re.MULTILINE) == ["0", "1"]
    delta = f"{tune['delta_v']:g}"
    assert len(re.findall(rf"^dc vd -{delta} {delta} {delta}$", text, re.MULTILINE)) == 2
    assert re.search(r"^vcm\s+CM\s+0\s+\{vcm\}$", text, re.MULTILINE)
    assert re.search(r"^let gm_ratio = gm_high_uav / dc1\.gm_low_uav$", text, re.MULTILINE)


# ----------------------------------------------------------------------------
# Hand analysis
# ----------------------------------------------------------------------------

def test_ratio_agrees_with_the_hand_model(tmp_path, schematic_netlist):
    """gm_ratio on the schematic at tt 27 C against the refined law of the
    hand analysis at the nominal common mode. The hand gives 5.2, above the
    square law's 4, because I_B/16 brings the quad towards weak inversion.
    5% catches a swapped ratio, a factor of 2 and the square law's 4.
    """
    bench = ngspice.run(schematic_deck("tune", schematic_netlist, TEMP), tmp_path, FIGURES, 120,
                        name="tune")

    laws = hand.read_laws()
    _, block = hand.read_sizes()
    ib, vcm = sizes("ib", "vcm")
    low_ib, high_ib = (scale * ib for scale in NOMINAL["tune"]["ib_scale"])
    low = hand.quad_of(laws, block, "tt", TEMP, low_ib, vcm).gm(low_ib)
    high = hand.quad_of(laws, block, "tt", TEMP, high_ib, vcm).gm(high_ib)

    assert bench["gm_ratio"] == pytest.approx(high / low, rel=0.05)
    assert bench["gm_low_uav"] == pytest.approx(low * 1e6, rel=0.05)
    assert bench["gm_high_uav"] == pytest.approx(high * 1e6, rel=0.03)
    assert bench["gm_ratio"] == pytest.approx(bench["gm_high_uav"] / bench["gm_low_uav"], rel=1e-5)
