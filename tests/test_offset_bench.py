# ----------------------------------------------------------------------------
# test_offset_bench.py    offset bench against the null search and the hand
# ----------------------------------------------------------------------------
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import bench_deck, sizes
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"
sys.path.insert(0, str(CELL))

import hand  # noqa: E402
import offset_check  # noqa: E402

SAMPLES = 40
TEMP = 27


def deck_text():
    return (CELL / "benches" / "offset.spice").read_text()


def sample_deck(netlist, seed):
    head = (f"offset sample {seed}\n.param vdd=3.3\n"
            f"{offset_check.library_section('mos_tt_mismatch')}\n"
            f".option seed={seed}\n.temp {TEMP}\n.include {netlist}\n")
    return head + bench_deck("offset").split("\n", 1)[1]


def bench_vos(netlist, seed, folder):
    return ngspice.run(sample_deck(netlist, seed), folder, ["vos_mv"], 120, name="offset")["vos_mv"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_shape():
    text = deck_text()
    assert re.search(r"^dc vd -0\.005 0\.005 0\.005$", text, re.MULTILINE)
    assert re.search(r"^let vos_mv  = -current\[1\] / gm \* 1e3$", text, re.MULTILINE)
    assert re.search(r"^option reltol=1e-6 abstol=1e-15$", text, re.MULTILINE)
    assert re.search(r"^vcm\s+CM\s+0\s+\{vcm\}$", text, re.MULTILINE)
    assert "seed" not in text.lower(), "signoff sets each sample's seed"


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_bench_agrees_with_the_confirmed_null(tmp_path, schematic_netlist, seed):
    """vos_mv of the bench against offset_check's null, which drives the inputs
    to the offset it finds and confirms that the output current vanishes.

    Both decks draw the same mismatch from the same seed, so they must agree
    within 2 uV. A swapped sign or a factor of 2 misses by the offset itself,
    which is held above 50 uV.
    """
    bench = bench_vos(schematic_netlist, seed, tmp_path / "bench")
    subcircuit = offset_check.subcircuit_text(Path(schematic_netlist).read_text())
    null = offset_check.run_sample(subcircuit, offset_check.read_bias(), "tt", TEMP, seed,
                                   tmp_path / "null")
    assert abs(bench) > 0.05
    assert bench == pytest.approx(null * 1e3, abs=2e-3)


# ----------------------------------------------------------------------------
# Hand analysis
# ----------------------------------------------------------------------------

def test_sigma_against_the_hand_estimate(tmp_path, schematic_netlist):
    """Sigma of 40 samples of the bench at tt 27 C against the sizing script's
    estimate. 25% is the sampling spread of 40 samples (11% at one sigma) with
    room for the model, and a factor of sqrt(2) lies outside it.
    """
    def one(seed):
        return bench_vos(schematic_netlist, seed, tmp_path / f"sample_{seed:03d}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(one, range(1, SAMPLES + 1)))
    assert all(math.isfinite(value) for value in values)
    assert len(set(values)) == SAMPLES
    sigma = statistics.stdev(values)

    laws = hand.read_laws()
    _, block = hand.read_sizes()
    ib, vcm = sizes("ib", "vcm")
    quad = hand.quad_of(laws, block, "tt", TEMP, ib, vcm)
    estimate, _ = hand.offset(laws, block, hand.load_mismatch(None), quad, ib, "tt", TEMP)
    assert sigma == pytest.approx(estimate * 1e3, rel=0.25)
