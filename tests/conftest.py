# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the test suites
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"


@pytest.fixture
def schematic_netlist():
    """Path of the block's schematic netlist, made by make netlist."""
    if shutil.which("make") is None:
        pytest.fail("make not found, so the schematic netlist cannot be built")
    made = subprocess.run(["make", "-s", "netlist"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    if made.returncode != 0 or not NETLIST.is_file():
        pytest.fail(f"make netlist failed:\n{made.stdout}{made.stderr}")
    return NETLIST
