# ----------------------------------------------------------------------------
# test_planted_tests.py    planted bugs that mended tests must catch
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import patched_copy

ROOT        = Path(__file__).resolve().parents[1]
FAULTS      = ROOT / "tests" / "faults"
MATCHED     = ROOT / "tests" / "test_matched_array.py"
PEER        = ROOT / "tests" / "test_peer_mirror.py"
RUN_TIMEOUT = 600          # seconds, one test run on a copy, peer drawing included

# patch, test run on the copy, text of its failure
PLANTS = [
    ("band_tracks_overlap.patch", f"{MATCHED}::test_facing_rows_with_equal_nets_share_a_band",
     "nets ['PA', 'PB', 'VDD'] share metal"),
    ("group_port_dropped.patch", f"{MATCHED}::test_every_mirror_group_of_the_block_is_drawn",
     "ports differ from the block netlist"),
    ("group_units_dropped.patch", f"{MATCHED}::test_every_mirror_group_of_the_block_is_drawn[pmos_mirror]",
     "units differ from the block netlist"),
    ("group_units_dropped.patch", f"{PEER}::test_group_matches_pcell_peer[pmos_mirror]",
     "drawn width differs from sizes.spice"),
]

# The copy's harlin must be imported ahead of the product's, and the run
# states where it came from.
RUNNER = """
import sys
import harlin
import pytest
print("harlin from", harlin.__file__, flush=True)
sys.exit(pytest.main(sys.argv[1:]))
"""


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def run_on_copy(copy, node, folder):
    """Exit code and output of one pytest run with the copy's harlin."""
    environment = dict(os.environ, PYTHONPATH=f"{copy}{os.pathsep}{ROOT}")
    command = [sys.executable, "-c", RUNNER, "-q", "-p", "no:cacheprovider", node]
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT,
                            env=environment, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    return result.returncode, output


# ----------------------------------------------------------------------------
# Planted bugs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_every_fault_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch, node, failure", PLANTS,
                         ids=[f"{patch[:-6]}-{node.split('::')[1]}" for patch, node, _ in PLANTS])
def test_mended_test_fails_on_the_planted_bug(tmp_path, patch, node, failure):
    copy = patched_copy(tmp_path / "copy", FAULTS / patch)
    code, output = run_on_copy(copy, node, tmp_path)

    origin = re.search(r"^harlin from (.+)$", output, re.MULTILINE)
    assert origin, output
    assert Path(origin.group(1)).resolve().is_relative_to(copy.resolve()), origin.group(1)

    # exit code 1 is failed tests, and every test run must have failed
    summary = output.strip().splitlines()[-1]
    assert code == 1, output
    assert re.match(r"\d+ failed in ", summary), summary
    assert failure in output
