# ----------------------------------------------------------------------------
# test_noise_bench.py    noise bench against the hand noise
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from conftest import NOMINAL, bench_deck, schematic_deck
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
sys.path.insert(0, str(CELL / "benches"))
sys.path.insert(0, str(CELL))

import noise_hand  # noqa: E402
import noise_post  # noqa: E402

GRID = NOMINAL["noise"]
TEMP = 27


def deck_text():
    return (CELL / "benches" / "noise.spice").read_text()


def run_bench(netlist, folder, body=None):
    ngspice.run(schematic_deck("noise", netlist, TEMP, body), folder, [], 120, name="noise")
    return noise_post.read_spectrum(Path(folder) / noise_post.SPECTRUM)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_senses_the_output_current():
    text = deck_text()
    assert re.search(r"^vsense OUT\s+HELD\s+0$", text, re.MULTILINE)
    assert re.search(r"^vout\s+HELD\s+0\s+\{vout\}$", text, re.MULTILINE)
    assert re.search(r"^hsense SENSE 0\s+vsense 1$", text, re.MULTILINE)
    assert re.search(r"^vd\s+VD\s+0\s+dc 0 ac 1$", text, re.MULTILINE)


def test_deck_sweep_follows_nominal():
    text = deck_text()
    sweep = re.search(r"^noise v\(SENSE\) vd dec (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    assert sweep
    assert float(sweep.group(1)) == GRID["points_per_decade"]
    assert float(sweep.group(2)) == GRID["start_hz"]
    assert sweep.group(3) == "10meg" and GRID["stop_hz"] == 1e7
    assert GRID["start_hz"] < GRID["at_hz"] < GRID["stop_hz"]

    # ngspice refuses .noise under KLU, which the sign-off options select
    lines = text.splitlines()
    assert lines.index("option sparse") == lines.index(sweep.group(0)) - 1


# ----------------------------------------------------------------------------
# Hand noise
# ----------------------------------------------------------------------------

def test_bench_agrees_with_the_hand_noise(tmp_path, schematic_netlist):
    """vn at 10 kHz on the schematic at tt 27 C against the hand noise, which
    adds each device's own drain noise through its gain to OUT (1, or 2 for
    M5, M6, M8 and M13) and divides by the hand Gm.

    15% holds the hand's bias points and Gm, and a factor of sqrt(2) in the
    sensing or the gains lies outside it. The 1/f corner is held within a
    factor of 1.4, so a factor of 2 lies outside it.
    """
    bench = noise_post.figures(*run_bench(schematic_netlist, tmp_path / "bench"),
                               GRID["at_hz"], GRID["corner_ratio"])
    hand, _ = noise_hand.figures("tt", TEMP, folder=tmp_path / "hand")
    assert bench["vn_nv_rthz"] == pytest.approx(hand["vn_nv_rthz"], rel=0.15)
    assert bench["floor_nv_rthz"] == pytest.approx(hand["floor_nv_rthz"], rel=0.15)
    assert 1 / 1.4 < bench["fc_hz"] / hand["fc_hz"] < 1.4
    assert bench["gain_uav"] == pytest.approx(hand["gm_uav"], rel=0.05)


def test_gains_are_the_offset_paths():
    assert noise_hand.GAINS == {"M1": 1, "M2": 1, "M3": 1, "M4": 1, "M5": 2, "M6": 2, "M8": 2,
                                "M13": 2, "M7": 1, "M9": 1, "M10": 1, "M11": 1, "M12": 1,
                                "M14": 1, "M15": 1, "M16": 1}


def test_unknown_device_fails():
    with pytest.raises(noise_hand.NoiseHandError, match="no device M99"):
        noise_hand.device_units("M99")


def test_every_device_has_its_terminals():
    laws = noise_hand.hand.read_laws()
    values, block = noise_hand.hand.read_sizes()
    bias = noise_hand.terminals(laws, block, values, NOMINAL["bias"]["vdd_v"], "tt", TEMP)
    assert set(bias) == set(noise_hand.GAINS)
    assert bias["M1"][0] == bias["M3"][0] == bias["M11"][1] > 0.5
    assert bias["M5"][0] == NOMINAL["bias"]["vdd_v"] > bias["M5"][1] > bias["M1"][1]


def test_diode_device_is_sensed_at_its_drain():
    """M13 has its drain on its gate in the schematic. Alone, its drain must
    still reach the sense source and its gate the grounded gate node."""
    deck = noise_hand.device_deck("M13", 1.4e-6, 0.0, None, 3.3, "tt", TEMP, GRID)
    units = [line.split() for line in deck.splitlines() if line.startswith("xdut_")]
    assert len(units) == 4
    assert units[-1][1] == "DRAIN" and units[0][3] == "SRC"
    assert all(unit[2] == "GATE" for unit in units)
    assert "lhold  REF   HELD  1e9" in deck and "vhold" not in deck
    held = noise_hand.device_deck("M5", 1.4e-6, 3.3, 2.9, 3.3, "tt", TEMP, GRID)
    assert "vhold  HELD  0     2.9" in held and "lhold" not in held
    assert re.search(r"^iref REF 0 ", held, re.MULTILINE)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" frequency onoise_spectrum\n1 1e-12\n10 0\n100 1e-13\n", "zero or negative"),
    (" frequency onoise_spectrum\n1 1e-12\n10 x\n100 1e-13\n", "garbled"),
    (" frequency onoise_spectrum\n1 1e-12\n10 1e-12\n", "fewer than three"),
])
def test_damaged_device_spectrum_fails(tmp_path, text, message):
    path = tmp_path / noise_hand.SPECTRUM
    if text is not None:
        path.write_text(text)
    with pytest.raises((noise_hand.NoiseHandError, noise_post.PostError), match=message):
        noise_hand.read_device_spectrum(path)


# ----------------------------------------------------------------------------
# OUT held directly
# ----------------------------------------------------------------------------

def test_out_held_directly_fails(tmp_path, schematic_netlist):
    """The same deck with OUT held by vout and .noise on v(OUT) reads zero,
    which the post must refuse (design-review finding R4)."""
    body = bench_deck("noise").split("\n", 1)[1]
    body = re.sub(r"^vsense .*\n", "", body, flags=re.MULTILINE)
    body = re.sub(r"^hsense .*\n", "", body, flags=re.MULTILINE)
    body = re.sub(r"^vout\s+HELD", "vout   OUT", body, flags=re.MULTILINE)
    body = body.replace("noise v(SENSE)", "noise v(OUT)")
    assert "SENSE" not in body and "HELD" not in body
    with pytest.raises(noise_post.PostError, match="was not sensed"):
        run_bench(schematic_netlist, tmp_path, body)
