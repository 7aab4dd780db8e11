# ----------------------------------------------------------------------------
# test_post_headers.py    every post reads its sweep by its vector names
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CELL    = ROOT / "cells" / "transconductor"
sys.path.insert(0, str(CELL / "benches"))

import dc_post     # noqa: E402
import noise_post  # noqa: E402
import out_post    # noqa: E402
import thd_post    # noqa: E402

spec = importlib.util.spec_from_file_location("noise_hand", CELL / "noise_hand.py")
noise_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_hand)

ROWS = "\n".join(f"{index} {1e-6 * (index + 1)} {2e-6 * (index + 1)}" for index in range(1, 5))


def sweep_of(names):
    return lambda path: out_post.read_sweep(path, names)


READERS = [
    ("dc",         sweep_of(dc_post.HEADER),          ["v-sweep", "i(vout)"]),
    ("thd",        sweep_of(thd_post.HEADER),         ["time", "vout#branch"]),
    ("noise",      noise_post.read_spectrum,          ["frequency", "inoise_spectrum", "onoise_spectrum"]),
    ("noise_hand", noise_hand.read_device_spectrum,   ["frequency", "onoise_spectrum"]),
]


def sweep_file(tmp_path, names):
    columns = len(names)
    rows = "\n".join(" ".join(row.split()[:columns]) for row in ROWS.splitlines())
    path = tmp_path / "sweep.txt"
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


@pytest.mark.parametrize("name, reader, names", READERS, ids=[row[0] for row in READERS])
def test_own_header_is_read(tmp_path, name, reader, names):
    assert reader(sweep_file(tmp_path, names))


@pytest.mark.parametrize("name, reader, names", READERS, ids=[row[0] for row in READERS])
@pytest.mark.parametrize("position", [0, -1])
def test_other_vector_fails(tmp_path, name, reader, names, position):
    wrong = list(names)
    wrong[position] = "v(other)"
    with pytest.raises((out_post.PostError, noise_hand.NoiseHandError)):
        reader(sweep_file(tmp_path, wrong))
