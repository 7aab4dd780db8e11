# ----------------------------------------------------------------------------
# test_cmrr_bench.py    cmrr bench against the cm sweep's slope
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

from conftest import NOMINAL, schematic_deck, sizes
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
sys.path.insert(0, str(CELL / "benches"))

import cm_post  # noqa: E402

TEMP = 27
FIGURES = ["gdiff_uav", "gcm_nav", "cmrr_db"]


def deck_text():
    return (CELL / "benches" / "cmrr.spice").read_text()


def schematic_run(name, netlist, folder, figures):
    return ngspice.run(schematic_deck(name, netlist, TEMP), folder, figures, 120, name=name)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_drives_each_input_in_turn():
    text = deck_text()
    freq = NOMINAL["cmrr"]["freq_hz"]
    runs = re.findall(r"^ac lin 1 (\S+) (\S+)$", text, re.MULTILINE)
    assert runs == [(f"{freq:g}", f"{freq:g}")] * 2
    assert re.search(r"^vcm\s+CM\s+0\s+dc \{vcm\} ac 0$", text, re.MULTILINE)
    assert re.search(r"^vd\s+VD\s+0\s+dc 0 ac 1$", text, re.MULTILINE)
    lines = text.splitlines()
    second = [index for index, line in enumerate(lines) if line.startswith("ac lin")][1]
    assert lines.index("alter vd acmag = 0") < second
    assert lines.index("alter vcm acmag = 1") < second


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def test_cmrr_agrees_with_the_cm_slope(tmp_path, schematic_netlist):
    """Common-mode transconductance of the AC run at tt 27 C against the DC
    slope of the output current at V = 0 in the cm bench's sweep, taken over
    one step either side of the nominal common mode, on the same netlist.

    Gcm of the matched schematic is a few pS, about 128 dB below Gm. Both
    must agree within 2% and in sign, and the CMRR within 0.2 dB, so a factor
    of 2 (6 dB) or a swapped sign is caught.
    """
    ac = schematic_run("cmrr", schematic_netlist, tmp_path / "cmrr", FIGURES)
    schematic_run("cm", schematic_netlist, tmp_path / "cm", [])
    rows = cm_post.read_table(tmp_path / "cm" / cm_post.TABLE)
    common, gm = cm_post.gm_curve(rows)
    at_zero = {round(cm, 6): current for voltage, cm, current in rows if voltage == 0}

    vcm, = sizes("vcm")
    step = NOMINAL["cm"]["step_v"]
    above, below = at_zero[round(vcm + step, 6)], at_zero[round(vcm - step, 6)]
    slope = (above - below) / (2 * step)
    gm_dc = gm[min(range(len(common)), key=lambda index: abs(common[index] - vcm))]

    assert ac["gcm_nav"] != 0 and math.copysign(1, ac["gcm_nav"]) == math.copysign(1, slope)
    assert ac["gcm_nav"] == pytest.approx(slope * 1e9, rel=0.02)
    assert ac["gdiff_uav"] == pytest.approx(gm_dc * 1e6, rel=0.01)
    assert ac["cmrr_db"] == pytest.approx(20 * math.log10(gm_dc / abs(slope)), abs=0.2)
