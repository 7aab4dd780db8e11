# ----------------------------------------------------------------------------
# test_schematic.py    transconductor schematic and its netlist
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import CELL, SIZES, schematic, sizes_file
from harlin import params, tech



# ----------------------------------------------------------------------------
# Generated views
# ----------------------------------------------------------------------------

def test_committed_schematic_is_generated():
    assert (CELL / "transconductor.sch").read_text() == schematic().schematic_text()


def test_command_line_writes_the_schematic(tmp_path):
    module = schematic()
    target = tmp_path / "transconductor.sch"
    module.main(["schematic.py", str(target)])
    assert target.read_text() == module.schematic_text()


def test_units_within_the_unit_limits():
    for name, model, *_, width, length in schematic().units():
        limits = tech.DEVICES[model]
        assert limits["min_w"] <= width <= limits["max_w"], name
        assert limits["min_l"] <= length <= limits["max_l"], name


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


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_every_device_takes_its_sizes():
    module = schematic()
    values = params.read(SIZES)
    for name, *_, width, length, series, parallel in module.devices():
        key = name.lower()
        assert (width, length, series, parallel) == (values[f"{key}_w"], values[f"{key}_l"],
                                                     values[f"{key}_series"], values[f"{key}_parallel"])
    assert [row[:5] for row in module.devices()] == module.TOPOLOGY


def test_units_follow_another_sizes_file(tmp_path):
    module = schematic()
    path = sizes_file(tmp_path, {"m1_w": 2.5, "m1_l": 7, "m1_series": 3, "m1_parallel": 2})
    units = [unit for unit in module.units(path) if re.fullmatch(r"M1[A-Z]*", unit[0])]
    assert [unit[0] for unit in units] == ["M1A", "M1B", "M1C", "M1D", "M1E", "M1F"]
    assert [(unit[4], unit[2]) for unit in units] == [("S1", "M1_1")] * 2 + [("M1_1", "M1_2")] * 2 \
        + [("M1_2", "D1")] * 2
    assert all(unit[6:] == (2.5, 7) for unit in units)
    assert "l=7u\nw=2.5u" in module.schematic_text(path)


def test_other_names_are_left_alone(tmp_path):
    path = sizes_file(tmp_path, {"gm_target_uav": 9.7, "window_goal_v": 1.0})
    assert list(schematic().units(path)) == list(schematic().units())


def test_device_outside_the_topology_fails(tmp_path):
    path = sizes_file(tmp_path, {"m99_w": 4})
    with pytest.raises(params.ParamError, match="does not have: m99"):
        schematic().devices(path)


@pytest.mark.parametrize("quantity", ["w", "l", "series", "parallel"])
def test_device_without_a_size_fails(tmp_path, quantity):
    path = sizes_file(tmp_path, drop=[f"mc12_{quantity}"])
    with pytest.raises(params.ParamError, match=f"mc12_{quantity}"):
        schematic().devices(path)


@pytest.mark.parametrize("change, message", [
    ({"m5_series": 1.5}, "whole count"),
    ({"m5_parallel": 0}, "whole count"),
    ({"m5_parallel": -2}, "whole count"),
    ({"m5_w": 0}, "unit of"),
    ({"m5_l": -1}, "unit of"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    with pytest.raises(params.ParamError, match=message):
        schematic().devices(sizes_file(tmp_path, change))


def test_missing_or_garbled_sizes_file_fails(tmp_path):
    with pytest.raises(params.ParamError, match="missing"):
        schematic().devices(tmp_path / "absent.spice")
    garbled = sizes_file(tmp_path, drop=["m1_w"])
    garbled.write_text(garbled.read_text() + ".param m1_w = 4u\n")
    with pytest.raises(params.ParamError, match="plain number"):
        schematic().devices(garbled)


def test_unit_letters_past_z():
    suffixes = schematic().suffixes
    assert suffixes(1) == [""]
    assert suffixes(2) == ["A", "B"]
    assert suffixes(26)[-1] == "Z"
    assert suffixes(28)[-3:] == ["Z", "AA", "AB"]
    assert len(set(suffixes(800))) == 800
