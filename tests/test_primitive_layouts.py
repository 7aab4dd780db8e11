# ----------------------------------------------------------------------------
# test_primitive_layouts.py    primitive test layouts and netlists
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "primitives" / "layouts.py"

spec = importlib.util.spec_from_file_location("primitive_layouts", SCRIPT)
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)

NAMES  = [cell.name for cell in layouts.CELLS]
ROWS   = [cell for cell in layouts.CELLS if isinstance(cell, layouts.Row)]
LABELS = {(8, 25): (8, 0), (10, 25): (10, 0)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("primitives")
    assert layouts.main([str(path)]) == 0
    return path


def read_netlist(path):
    ports, devices = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            ports = words[2:]
        elif words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            devices.append(dict(zip(("name", "d", "g", "s", "b", "model"), words[:6]), **values))
    return ports, devices


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_every_cell_is_written(folder, name):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [name]
    ports, _ = read_netlist(folder / f"{name}.spice")
    assert ports


def test_gds_has_no_timestamps(folder):
    data = (folder / "nmos_row.gds").read_bytes()
    dates, index = [], 0
    while index < len(data):
        length = int.from_bytes(data[index:index + 2], "big")
        if data[index + 2:index + 4] in (b"\x01\x02", b"\x05\x02"):    # BGNLIB, BGNSTR
            dates.append(data[index + 4:index + length])
        if length == 0 or data[index + 2:index + 4] == b"\x04\x00":      # ENDLIB
            break
        index += length
    assert len(dates) > 1
    assert all(date == bytes(24) for date in dates)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row", ROWS, ids=[row.name for row in ROWS])
def test_devices_follow_the_parameters(folder, row):
    ports, devices = read_netlist(folder / f"{row.name}.spice")
    for index, (w, l, ng, series) in enumerate(row.units, start=1):
        unit = [device for device in devices if device["g"] == f"G{index}"]
        assert len(unit) == ng * series
        assert {(device["w"], device["l"]) for device in unit} == {(f"{w:g}u", f"{l:g}u")}
        assert all(device["model"] == row.device and device["m"] == "1" for device in unit)
    assert {device["b"] for device in devices} == {ports[-1]}


def test_series_unit_has_inner_nodes(folder):
    _, devices = read_netlist(folder / "nmos_row.spice")
    unit = [device for device in devices if device["g"] == "G4"]
    nodes = {node for device in unit for node in (device["d"], device["s"])}
    assert len(unit) == 6
    assert nodes == {"D4", "S4", "N4_1_1", "N4_1_2", "N4_2_1", "N4_2_2"}


def test_fingers_share_drain_and_source(folder):
    _, devices = read_netlist(folder / "nmos_row.spice")
    unit = [device for device in devices if device["g"] == "G2"]
    assert [(device["d"], device["s"]) for device in unit] == [("D2", "S2")] * 3


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_every_port_has_a_label(folder, name):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.top_cell()
    labelled = set()
    for (number, datatype), (metal, metal_type) in LABELS.items():
        shapes = kdb.Region(top.shapes(layout.layer(metal, metal_type)))
        for shape in top.shapes(layout.layer(number, datatype)).each(kdb.Shapes.STexts):
            text = shape.text
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if not shapes.interacting(spot).is_empty():
                labelled.add(text.string)
    ports, _ = read_netlist(folder / f"{name}.spice")
    assert labelled == set(ports)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

BAD = [
    ("nokit_nmos", layouts.Row("bad", "nokit_nmos", ((2.0, 1.0, 1, 1),))),
    ("w = 0.1",    layouts.Row("bad", "sg13_hv_nmos", ((0.1, 1.0, 1, 1),))),
    ("series",     layouts.Row("bad", "sg13_hv_pmos", ((2.0, 1.0, 1, 0),))),
    ("needs w, l", layouts.Row("bad", "sg13_hv_nmos", ((2.0, 1.0, 1),))),
]


@pytest.mark.parametrize("message, cell", BAD, ids=[message for message, _ in BAD])
def test_bad_parameter_fails(tmp_path, capsys, message, cell):
    assert layouts.main([str(tmp_path)], cells=[cell]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_cell_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "nokit_row"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "unknown cell nokit_row" in result.stderr


# ----------------------------------------------------------------------------
# Schematic copies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_reference_copy_holds_the_same_devices(folder, name):
    ports, devices = read_netlist(folder / f"{name}.spice")
    text = (folder / f"{name}_reference.cir").read_text()
    assert f"\n.subckt {name}_reference {' '.join(ports)}\n" in text
    assert read_netlist(folder / f"{name}_reference.cir") == (ports, devices)


def test_reference_copy_needs_one_subcircuit():
    with pytest.raises(layouts.GeneratorError, match="0 .subckt lines"):
        layouts.reference_text("nmos_row", "* empty\n")
    with pytest.raises(layouts.GeneratorError, match="2 .subckt lines"):
        layouts.reference_text("a", ".subckt a X\n.ends\n.subckt a Y\n.ends\n")
