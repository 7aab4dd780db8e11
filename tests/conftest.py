# ----------------------------------------------------------------------------
# conftest.py    fixtures and deck helpers shared by the tests
# ----------------------------------------------------------------------------
import functools
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from harlin import ngspice, params

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "transconductor.spice"
CELL    = ROOT / "cells" / "transconductor"
BENCHES = CELL / "benches"
SIZES   = CELL / "sizes.spice"
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE | re.MULTILINE)

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

def with_root(text):
    """Deck text with $ROOT set to the repository root, as signoff sets it.

    Every .include must then name an existing file, so that a deck never runs
    without its sizes.
    """
    resolved = text.replace("$ROOT", str(ROOT))
    for name in INCLUDE.findall(resolved):
        path = Path(name.strip("'\""))
        if not path.is_absolute() or not path.is_file():
            raise FileNotFoundError(f"include missing: {name}")
    return resolved


def bench_deck(name):
    """Text of bench NAME, ready to run outside signoff."""
    return with_root((BENCHES / f"{name}.spice").read_text())


def schematic_deck(name, netlist, temp, body=None, corner="tt"):
    """Bench NAME on the schematic netlist at one condition, as signoff would
    run it, or another deck body under the same header."""
    body = body if body is not None else bench_deck(name).split("\n", 1)[1]
    return (f"{name}\n.param vdd={NOMINAL['bias']['vdd_v']:g}\n"
            f".lib {ngspice.corner_library()} mos_{corner}\n.temp {temp}\n.include {netlist}\n"
            + body)


def sizes(*names):
    """Values of the named parameters of sizes.spice."""
    return params.require(params.read(SIZES), names, where=str(SIZES))


def sizes_file(tmp_path, change=None, drop=()):
    """Copy of sizes.spice with some values changed or left out."""
    values = params.read(SIZES)
    values.update(change or {})
    for name in drop:
        del values[name]
    path = tmp_path / "sizes.spice"
    path.write_text("".join(params.line([(name, value)]) + "\n" for name, value in values.items()))
    return path


# ----------------------------------------------------------------------------
# Schematic units
# ----------------------------------------------------------------------------

def schematic():
    spec = importlib.util.spec_from_file_location("schematic", CELL / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def units_of(device):
    """Units of one device as schematic.units() gives them, source end first."""
    module = schematic()
    units = iter(module.units())
    for name, *_, series, parallel in module.devices():
        group = [next(units) for _ in range(series * parallel)]
        if name == device:
            return group
    raise KeyError(f"no device {device} in the schematic")


def run_post_script(script, folder, vdd=None, benches=BENCHES):
    """A post script of the benches run as signoff runs it, on FOLDER.

    SIGNOFF_VDD is set only where vdd is given, so that a test can leave it
    out. benches is the folder of the script, the block's by default.
    """
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(benches / script)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def printed(result):
    """Figures of a post script that must have passed, by name."""
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def patched_copy(folder, patch):
    """harlin/ copied to folder and a planted bug's patch applied to the copy."""
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    if not Path(patch).is_file():
        pytest.fail(f"planted bug missing: {patch}")
    shutil.copytree(ROOT / "harlin", Path(folder) / "harlin", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    return Path(folder)


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

@functools.cache
def budget_rows():
    """Rows of the sizing script's budget table for the committed sizes, by
    (corner, temp), each a hand.Figures."""
    spec = importlib.util.spec_from_file_location("sizing", CELL / "sizing.py")
    sizing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sizing)
    hand = sizing.hand
    values, block = hand.read_sizes()
    vdd, peak = sizing.read_nominal()
    modes = {name: (values[name],) for name in ("vcm", "vcm_quarter", "vcm_half", "vcm_full")}
    return sizing.evaluate(hand.read_laws(), block, hand.read_mismatch(), values["ib"], vdd, peak,
                           modes)


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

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
