# ----------------------------------------------------------------------------
# test_schematic.py    transconductor schematic and its netlist
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"

MAX_INSTANCES = 80
MAX_AREA_UM2 = 16000


def schematic():
    spec = importlib.util.spec_from_file_location("schematic", CELL / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_generated():
    assert (CELL / "transconductor.sch").read_text() == schematic().schematic_text()


def test_layout_budget_and_unit_limits():
    module = schematic()
    instances, area = module.budget()
    assert instances <= MAX_INSTANCES and area <= MAX_AREA_UM2
    for name, *_, width, length in module.units():
        assert width <= 10 and length <= 10, name


def test_netlist_devices_and_ports(schematic_netlist):
    lines = [line for line in schematic_netlist.read_text().splitlines() if line.strip()]
    subckt = [line for line in lines if line.startswith(".subckt")]
    assert subckt == [".subckt transconductor VDD VSS INP INN OUT IBIAS"]

    device = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) sg13_hv_(nmos|pmos) "
                        r"w=([0-9.]+)u l=([0-9.]+)u ng=1 m=1$")
    found = {}
    for line in lines:
        if line.startswith("X"):
            match = device.match(line)
            assert match, line
            name, _, _, _, bulk, kind, width, length = match.groups()
            assert bulk == ("VSS" if kind == "nmos" else "VDD"), line
            found[name] = (kind, float(width), float(length))

    expected = {name: (model[-4:], float(width), float(length))
                for name, model, _, _, _, _, width, length in schematic().units()}
    assert found == expected
