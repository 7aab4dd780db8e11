# ----------------------------------------------------------------------------
# test_environment.py    the Python and harlin that the tests run
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import harlin

ROOT = Path(__file__).resolve().parents[1]


def test_harlin_is_the_checkouts_own():
    assert Path(harlin.__file__).resolve().is_relative_to(ROOT), harlin.__file__


def test_python_is_the_checkouts_venv():
    assert Path(sys.prefix).resolve() == ROOT / "build" / "venv", sys.prefix


def test_a_script_outside_the_checkout_finds_the_same_harlin(tmp_path):
    """harlin.pth is relative to site-packages, so any folder sees this one."""
    found = subprocess.run([sys.executable, "-c", "import harlin; print(harlin.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve().is_relative_to(ROOT)
