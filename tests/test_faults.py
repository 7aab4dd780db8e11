# ----------------------------------------------------------------------------
# test_faults.py    planted faults of the transconductor
# ----------------------------------------------------------------------------
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from harlin import params

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "transconductor.toml"
SIZES = Path("cells") / "transconductor" / "sizes.spice"

with open(CONFIG, "rb") as handle:
    FAULTS = {fault["name"]: fault for fault in tomllib.load(handle).get("fault", [])}


def applied(patch, tmp_path):
    """Copy of sizes.spice after the patch, as patch -p1 leaves it."""
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    copy = tmp_path / SIZES
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / SIZES, copy)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(ROOT / patch)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_m3_entries_share_one_patch():
    gm, thd = FAULTS["m3_width_gm"], FAULTS["m3_width_thd"]
    assert gm["fails"] == "spec:gm" and thd["fails"] == "spec:thd"
    assert gm["patch"] == thd["patch"] == "tests/faults/m3_width.patch"
    assert gm["build"] == thd["build"]


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_it_is_a_test_bug(name):
    text = (ROOT / FAULTS[name]["patch"]).read_text()
    assert text.lower().startswith("deliberate test bug")


def test_m3_patch_doubles_m3_width_only(tmp_path):
    before = params.read(ROOT / SIZES)
    after = params.read(applied(FAULTS["m3_width_gm"]["patch"], tmp_path))
    changed = {name for name in before if before[name] != after.get(name)}
    assert changed == {"m3_w"}
    assert set(after) == set(before)
    assert after["m3_w"] == 2 * before["m3_w"]


def test_m3_patch_leaves_the_product_untouched(tmp_path):
    product = (ROOT / SIZES).read_bytes()
    applied(FAULTS["m3_width_gm"]["patch"], tmp_path)
    assert (ROOT / SIZES).read_bytes() == product
    assert params.read(ROOT / SIZES)["m3_w"] == params.read(ROOT / SIZES)["m1_w"]
