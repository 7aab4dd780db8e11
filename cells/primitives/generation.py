# ----------------------------------------------------------------------------
# generation.py    drawing time of Harlin against the kit PCells
# ----------------------------------------------------------------------------

# Run in klayout batch mode with KLAYOUT_PATH on the kit's klayout folder, so
# that the SG13_dev library is registered (make bench-primitives).

import sys
import time
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "primitives"))

import klayout.db as kdb  # noqa: E402

from harlin import netlist  # noqa: E402
from harlin.matched_array import Array, Member, Unit, interleave, matched_array  # noqa: E402

import layouts  # noqa: E402

REPEATS = 3
UNITS   = 100
PCELLS  = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def fail(message):
    print(f"generation.py: {message}", file=sys.stderr)
    sys.exit(2)


def fresh():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------------
# Harlin
# ----------------------------------------------------------------------------

def harlin_units():
    members = tuple(Member(f"M{index}", letter, 10.0, 1, UNITS // 5, f"D{index}", "G", "VDD")
                    for index, letter in enumerate("ABCDE"))
    patterns = interleave([(member.letter, UNITS // 5) for member in members], rows=2)
    layout = fresh()
    matched_array(layout, Array(Unit("sg13_hv_pmos", 10.0), members, patterns), "VDD")
    return layout


def harlin_mirror(block):
    layout = fresh()
    layouts.draw_mirror(layout, layouts.GROUPS[0], block)
    return layout


# ----------------------------------------------------------------------------
# Kit PCells for the same devices, placed and not wired
# ----------------------------------------------------------------------------

def pcells(instances):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("TOP")
    x = 0.0
    for model, w, l, ng in instances:
        cell = layout.create_cell(PCELLS[model], "SG13_dev",
                                  {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)})
        if cell is None:
            fail(f"PCell {PCELLS[model]} could not be drawn")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
        x += cell.dbbox().width() + 1.0
    return layout


def timed(function, *arguments):
    """First and best time of REPEATS runs."""
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        function(*arguments)
        times.append(time.perf_counter() - start)
    return times[0], min(times)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    fail("PCell library SG13_dev is not available")
path = ROOT / "build" / "netlist" / "transconductor.spice"
block = netlist.read_subcircuit(path, "transconductor")
stacks, instances, ports = netlist.group(block, layouts.GROUPS[0].mirror + layouts.GROUPS[0].cascode)
mirror_devices = [(unit.model, unit.w, unit.l, unit.ng) for unit in instances]
unit_devices = [("sg13_hv_pmos", 10.0, 10.0, 1)] * UNITS

# The PCell side is timed first, so that its first run includes loading the
# library's code for that device.
cases = []
kit = timed(pcells, unit_devices)
cases.append((f"{UNITS} units of 10/10 um", timed(harlin_units), kit))
kit = timed(pcells, mirror_devices)
cases.append((f"block PMOS mirror ({len(instances)} devices)", timed(harlin_mirror, block), kit))
print(f"{'case':<34} {'run':>5} {'Harlin s':>9} {'PCells s':>9} {'PCells/Harlin':>14}")
for name, own, kit in cases:
    for label, index in (("first", 0), ("best", 1)):
        print(f"{name:<34} {label:>5} {own[index]:9.3f} {kit[index]:9.3f} {kit[index] / own[index]:14.2f}")
print(f"{REPEATS} runs each, each in a new layout; Harlin draws and wires every unit, "
      f"the PCells are placed unwired and each distinct size is computed once")
