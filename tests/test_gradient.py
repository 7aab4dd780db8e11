# ----------------------------------------------------------------------------
# test_gradient.py    gradient sums on made-up layouts and the group cells
# ----------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

import madeup_layout as madeup
from harlin import gradient

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


script = module(CELL / "gradient.py", "gradient_script")
offset_check = script.offset_check
layouts = script.layouts

# ----------------------------------------------------------------------------
# Made-up layouts
# ----------------------------------------------------------------------------
# M1 and M2 are two parallel units each, in a 2 x 2 common centroid. M3 and
# M4 are two series stages of one unit each, placed so that the weighted sum
# cancels exactly: 0.1 * (-15 - 15) + 0.3 * (5 + 5) = 0. Their stages lie 30
# and 10 um apart, the case of finding P3. D is a dummy.

PORTS = ["VSS", "G", "D1", "D2", "D3", "D4"]

SYMMETRIC = [
    madeup.nmos("XM1A", -25, 10, "D1", "G", "VSS"),
    madeup.nmos("XM1B", 25, -10, "D1", "G", "VSS"),
    madeup.nmos("XM2A", 25, 10, "D2", "G", "VSS"),
    madeup.nmos("XM2B", -25, -10, "D2", "G", "VSS"),
    madeup.nmos("XM3A", -15, -10, "M3_1", "G", "VSS"),
    madeup.nmos("XM3B", 5, 10, "D3", "G", "M3_1"),
    madeup.nmos("XM4A", 15, -10, "M4_1", "G", "VSS"),
    madeup.nmos("XM4B", -5, 10, "D4", "G", "M4_1"),
]
DUMMY = madeup.nmos("XD", 0, -10, "VSS", "VSS", "VSS")

SENSITIVITY = {"XM1A": 0.25, "XM1B": 0.25, "XM2A": -0.25, "XM2B": -0.25,
               "XM3A": 0.1, "XM3B": 0.3, "XM4A": -0.1, "XM4B": -0.3}


def drawn(folder, transistors, netlist=SYMMETRIC, ports=PORTS, extra=()):
    gds = madeup.draw(folder / "cell.gds", "madeup", transistors, ports, extra)
    spice = madeup.netlist(folder / "cell.spice", "madeup", netlist, ports)
    return gradient.drawn_units(gds, spice)


def moved(transistors, unit, x, y):
    return [madeup.Transistor(t.unit, t.model, x, y, t.drain, t.gate, t.source)
            if t.unit == unit else t for t in transistors]


def figure(layout, devices, values=SENSITIVITY, name="group"):
    return gradient.group_sum(layout, devices, values, name)


def test_units_are_named_at_their_drawn_gates(tmp_path):
    units = drawn(tmp_path, SYMMETRIC + [DUMMY]).units
    assert sorted(units) == sorted(SENSITIVITY)
    for t in SYMMETRIC:
        assert (units[t.unit].x, units[t.unit].y) == pytest.approx((t.x, t.y), abs=1e-9)
        assert units[t.unit].area == pytest.approx(1.0)
    assert units["XM3B"].stage == 2 and units["XM4A"].stage == 1


def test_symmetric_layout_gives_zero(tmp_path):
    layout = drawn(tmp_path, SYMMETRIC + [DUMMY])
    for devices in (["M1", "M2"], ["M3", "M4"], ["M1", "M2", "M3", "M4"]):
        result = figure(layout, devices)
        assert result["x_uv"] == pytest.approx(0, abs=1e-9)
        assert result["y_uv"] == pytest.approx(0, abs=1e-9)


def test_stage_distance_is_printed_for_a_group_that_cancels(tmp_path):
    result = figure(drawn(tmp_path, SYMMETRIC), ["M3", "M4"])
    assert result["distance"][0] == pytest.approx(30.0)
    assert result["distance"][1:] == ("M3", "M4", 1)
    lines = gradient.group_lines([result])
    assert "30.00 um (M3/M4 stage 1)" in lines[1]
    assert "0.000" in lines[1]


def test_stage_distance_takes_the_larger_stage_in_either_place(tmp_path):
    # stage 2 moved to 15 and -20 um lies 35 um apart, over 30 um of stage 1
    apart = moved(moved(SYMMETRIC, "XM3B", 15, 10), "XM4B", -20, 10)
    result = figure(drawn(tmp_path, apart), ["M3", "M4"])
    assert result["distance"][0] == pytest.approx(35.0)
    assert result["distance"][1:] == ("M3", "M4", 2)


def test_one_unit_moved_gives_the_hand_value(tmp_path):
    # XM1B moved by 3 um in x and 2 um in y adds 0.25 * 3 and 0.25 * 2 uV,
    # because the group's net sensitivity is zero
    layout = drawn(tmp_path, moved(SYMMETRIC, "XM1B", 28, -8))
    result = figure(layout, ["M1", "M2"])
    assert result["x_uv"] == pytest.approx(0.75, abs=1e-9)
    assert result["y_uv"] == pytest.approx(0.5, abs=1e-9)
    assert result["net"] == pytest.approx(0.0, abs=1e-12)


def test_net_sensitivity_and_centroid_by_hand(tmp_path):
    # M2 at -0.2 per unit leaves a net sensitivity of 0.1, and XM2A moved to
    # y = 14 puts the centroid at y = 1, so the y sum is
    # 0.25 * (9 - 11) - 0.2 * (13 - 11) = -0.9 uV
    values = dict(SENSITIVITY, XM2A=-0.2, XM2B=-0.2)
    result = figure(drawn(tmp_path, moved(SYMMETRIC, "XM2A", 25, 14)), ["M1", "M2"], values)
    assert result["net"] == pytest.approx(0.1)
    assert result["x_uv"] == pytest.approx(0.0, abs=1e-9)
    assert result["y_uv"] == pytest.approx(-0.9)


def test_naming_follows_the_wiring_not_the_drawing_order(tmp_path):
    first = figure(drawn(tmp_path, moved(SYMMETRIC, "XM1B", 28, -8)), ["M1", "M2"])
    reordered = list(reversed(moved(SYMMETRIC, "XM1B", 28, -8)))
    second = figure(drawn(tmp_path, reordered), ["M1", "M2"])
    assert (second["x_uv"], second["y_uv"]) == pytest.approx((first["x_uv"], first["y_uv"]))


def test_misplaced_unit_is_seen(tmp_path):
    # XM3B and XM4B change places: 0.3 * (-5 - 5) - 0.3 * (5 + 5)
    swapped = moved(moved(SYMMETRIC, "XM3B", -5, 10), "XM4B", 5, 10)
    result = figure(drawn(tmp_path, swapped), ["M3", "M4"])
    assert result["x_uv"] == pytest.approx(-6.0)


def test_worst_group_is_the_larger_in_both_orders(tmp_path):
    layout = drawn(tmp_path, moved(SYMMETRIC, "XM1B", 28, -8))
    larger = figure(layout, ["M1", "M2"], name="larger")
    # XM3A at 0.12 leaves -0.3 uV in x and -0.2 uV in y on M3 and M4
    smaller = figure(layout, ["M3", "M4"], dict(SENSITIVITY, XM3A=0.12), name="smaller")
    assert (smaller["x_uv"], smaller["y_uv"]) == pytest.approx((-0.3, -0.2))
    for sums in ([larger, smaller], [smaller, larger]):
        assert gradient.worst_group(sums)["group"] == "larger"
        assert gradient.group_lines(sums)[-1] == "worst group    larger, 0.750 uV"


def test_worst_group_takes_y_when_it_is_larger():
    sums = [{"group": "a", "x_uv": 0.5, "y_uv": -2.0}, {"group": "b", "x_uv": 1.5, "y_uv": 0.0}]
    assert gradient.worst_group(sums)["group"] == "a"
    assert gradient.worst_group(list(reversed(sums)))["group"] == "a"


def test_opposite_nmos_and_pmos_terms_add_in_magnitude(tmp_path):
    # NMOS 0.5 * -5 - 0.5 * 5 = -5 uV and PMOS 0.5 * 5 - 0.5 * -5 = +5 uV in
    # x: one shared gradient would give 0, independent ones give 10 uV
    transistors = [
        madeup.nmos("XM1A", -5, 0, "D1", "G", "VSS"),
        madeup.nmos("XM2A", 5, 0, "D2", "G", "VSS"),
        madeup.pmos("XM5A", 5, 10, "D1", "GP", "VDD"),
        madeup.pmos("XM6A", -5, 10, "D2", "GP", "VDD"),
    ]
    ports = ["VSS", "VDD", "G", "GP", "D1", "D2"]
    layout = drawn(tmp_path, transistors, transistors, ports)
    values = {"XM1A": 0.5, "XM2A": -0.5, "XM5A": 0.5, "XM6A": -0.5}
    totals = gradient.block_sum(layout, values)
    assert totals["sg13_hv_nmos"]["x_uv"] == pytest.approx(-5.0)
    assert totals["sg13_hv_pmos"]["x_uv"] == pytest.approx(5.0)
    assert totals["sg13_hv_nmos"]["y_uv"] == pytest.approx(0.0, abs=1e-9)
    assert totals["vos_uv"] == pytest.approx(10.0)
    assert gradient.block_lines(totals)[-1].startswith("block vos      10.000 uV")


def test_worst_direction_of_one_type_is_the_vector_length(tmp_path):
    # one unit 3 um right and 4 um up of its partner: 0.5 * (3, 4) = 2.5 uV
    transistors = [madeup.nmos("XM1A", 3, 4, "D1", "G", "VSS"),
                   madeup.nmos("XM2A", 0, 0, "D2", "G", "VSS")]
    ports = ["VSS", "G", "D1", "D2"]
    layout = drawn(tmp_path, transistors, transistors, ports)
    totals = gradient.block_sum(layout, {"XM1A": 0.5, "XM2A": -0.5})
    assert totals["sg13_hv_nmos"]["worst_uv"] == pytest.approx(2.5)
    assert totals["vos_uv"] == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    spice = madeup.netlist(tmp_path / "cell.spice", "madeup", SYMMETRIC, PORTS)
    with pytest.raises(gradient.GradientError, match="layout missing"):
        gradient.drawn_units(tmp_path / "none.gds", spice)


def test_gate_region_of_no_netlist_device_fails(tmp_path):
    extra = madeup.nmos("XM9A", 40, -10, "D9", "G", "VSS")
    with pytest.raises(gradient.GradientError,
                       match=r"gate region at \(40.000, -10.000\) um is claimed by no device"):
        drawn(tmp_path, SYMMETRIC + [extra])


def test_gate_region_of_no_transistor_fails(tmp_path):
    # an Activ island under poly has no source or drain
    island = [("Activ", 40, 0, 41, 1), ("GatPoly", 39.5, -0.5, 41.5, 1.5), ("ThickGateOx", 39, -1, 42, 2)]
    with pytest.raises(gradient.GradientError, match=r"\(40.500, 0.500\) um is claimed by no transistor"):
        drawn(tmp_path, SYMMETRIC, extra=island)


def test_unit_without_a_gate_region_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="unit XM1[AB] has no gate region"):
        drawn(tmp_path, [t for t in SYMMETRIC if t.unit != "XM1B"])


@pytest.mark.parametrize("unit, field, net", [("XM1B", "drain", "D2"), ("XM3B", "source", "VSS")])
def test_wiring_other_than_the_netlist_fails(tmp_path, unit, field, net):
    wired = [madeup.Transistor(**{**t.__dict__, field: net}) if t.unit == unit else t for t in SYMMETRIC]
    with pytest.raises(gradient.GradientError, match="connectivity does not match the netlist"):
        drawn(tmp_path, wired)


def test_thin_oxide_gate_is_an_unknown_device(tmp_path):
    thin = [madeup.Transistor(t.unit, t.model, t.x, t.y, t.drain, t.gate, t.source, t.unit != "XM4B")
            for t in SYMMETRIC]
    with pytest.raises(gradient.GradientError, match=r"unknown device, gate at \(-5.000, 10.000\) um"):
        drawn(tmp_path, thin)


def test_unknown_device_in_a_group_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="unknown device M9"):
        figure(drawn(tmp_path, SYMMETRIC), ["M1", "M9"])


def test_unknown_model_in_the_netlist_fails(tmp_path):
    spice = madeup.netlist(tmp_path / "cell.spice", "madeup", SYMMETRIC, PORTS)
    spice.write_text(spice.read_text().replace("XM3A M3_1 G VSS VSS sg13_hv_nmos",
                                               "XM3A M3_1 G VSS VSS sg13_lv_nmos"))
    gds = madeup.draw(tmp_path / "cell.gds", "madeup", SYMMETRIC, PORTS)
    with pytest.raises(gradient.GradientError, match="unknown device 'sg13_lv_nmos' on XM3A"):
        gradient.drawn_units(gds, spice)


def test_empty_group_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="empty group quiet"):
        figure(drawn(tmp_path, SYMMETRIC), [], name="quiet")


def test_unit_without_sensitivity_fails(tmp_path):
    values = {unit: value for unit, value in SENSITIVITY.items() if unit != "XM2B"}
    with pytest.raises(gradient.GradientError, match="unit XM2B of M2 has no sensitivity"):
        figure(drawn(tmp_path, SYMMETRIC), ["M1", "M2"], values)


def test_no_group_fails():
    with pytest.raises(gradient.GradientError, match="no group"):
        gradient.worst_group([])


# ----------------------------------------------------------------------------
# Sensitivity file
# ----------------------------------------------------------------------------

def test_sensitivity_file_is_read(tmp_path):
    path = madeup.sensitivities(tmp_path / "s.csv", SENSITIVITY, "ss", -40)
    assert gradient.read_sensitivities(path) == ("ss", -40.0, SENSITIVITY)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",0.3,", ",0.3x,"), "sensitivity '0.3x' of XM3B is no number"),
    (lambda text: text.replace(",0.3,", ",nan,"), "sensitivity of XM3B is nan"),
    (lambda text: text.split("\n", 1)[1], "does not name the corner"),
    (lambda text: text.replace("sensitivity,", "slope,"), "columns are not"),
    (lambda text: text.replace("XM3B,sg13_hv_nmos,1,1,0.3,1,1,1", "XM3B,sg13_hv_nmos,1,1,0.3"),
     "6 fields, expected 9"),
    (lambda text: text.replace("XM3B", "XM3A"), "unit XM3A given twice"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no unit"),
    (lambda text: "", "does not name the corner"),
])
def test_garbled_sensitivity_file_fails(tmp_path, change, message):
    path = madeup.sensitivities(tmp_path / "s.csv", SENSITIVITY)
    path.write_text(change(path.read_text()))
    with pytest.raises(gradient.GradientError, match=message):
        gradient.read_sensitivities(path)


def test_missing_sensitivity_file_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="sensitivity file missing"):
        gradient.read_sensitivities(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def test_block_groups_hold_every_device_once(tmp_path):
    layout = drawn(tmp_path, SYMMETRIC)
    script.check_groups(layout, [("a", ("M1", "M2")), ("b", ("M3", "M4"))])
    with pytest.raises(gradient.GradientError, match="device M4 is in no group"):
        script.check_groups(layout, [("a", ("M1", "M2")), ("b", ("M3",))])
    with pytest.raises(gradient.GradientError, match="M2 is in groups a and b"):
        script.check_groups(layout, [("a", ("M1", "M2")), ("b", ("M2", "M3", "M4"))])


def test_block_groups_name_every_cell_group():
    names = [name for name, _ in script.BLOCK_GROUPS]
    assert names[1:-1] == [group.name for group in layouts.GROUPS]


@pytest.mark.parametrize("text", ["tt", "tt:", ":27", "tt:warm"])
def test_garbled_condition_fails(text):
    with pytest.raises(gradient.GradientError, match="is not corner:temp"):
        script.conditions_of([text])


def test_conditions_are_read():
    assert script.conditions_of(["tt:27", "ss:-40"]) == [("tt", 27.0), ("ss", -40.0)]


# ----------------------------------------------------------------------------
# Offset by a DC sweep
# ----------------------------------------------------------------------------

def test_crossing_is_interpolated_on_either_slope():
    rising = [(-2e-6, -3e-12), (-1e-6, -1e-12), (0.0, 1e-12), (1e-6, 3e-12)]
    assert offset_check.crossing(rising) == pytest.approx(-0.5e-6)
    falling = [(x, -current) for x, current in rising]
    assert offset_check.crossing(falling) == pytest.approx(-0.5e-6)
    assert offset_check.crossing([(0.0, -1.0), (1e-6, 0.0), (2e-6, 1.0)]) == 1e-6


@pytest.mark.parametrize("currents, message", [
    ([1.0, 2.0, 3.0], "does not cross zero"),
    ([-1.0, 1.0, -1.0], "crosses zero 2 times"),
    ([-1.0, 0.0, 1.0, -1.0], "crosses zero 2 times"),
    ([1.0, 0.0, 1.0, 0.0], "crosses zero 2 times"),
])
def test_crossing_must_be_one(currents, message):
    with pytest.raises(offset_check.OffsetError, match=message):
        offset_check.crossing([(index * 1e-6, value) for index, value in enumerate(currents)])


@pytest.mark.parametrize("text, message", [
    (" 2.7 2.7 2.7 1e-12\n 2.7x 2.7 2.7 2e-12\n", "not a row of numbers"),
    (" 2.7 2.7 2.7 1e-12\n 2.7 2.7 2e-12\n", "expected four finite numbers"),
    (" 2.7 2.7 2.7 nan\n 2.7 2.7 2.7 2e-12\n", "expected four finite numbers"),
    (" 2.7 2.7 2.7 1e-12\n", "fewer than two"),
])
def test_garbled_sweep_data_fails(tmp_path, text, message):
    path = tmp_path / "level.txt"
    path.write_text(text)
    with pytest.raises(offset_check.OffsetError, match=message):
        offset_check.read_sweep(path, 2.7)


def test_sweep_data_is_read_about_vcm(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text(" 2.6999 2.6999 2.6999 -1e-12\n 2.7001 2.7001 2.7001 1e-12\n")
    (x1, i1), (x2, i2) = offset_check.read_sweep(path, 2.7)
    assert (x1, i1, x2, i2) == pytest.approx((-1e-4, -1e-12, 1e-4, 1e-12))
    with pytest.raises(offset_check.OffsetError, match="sweep data missing"):
        offset_check.read_sweep(tmp_path / "none.txt", 2.7)


def test_sweep_shifts_only_units_of_the_netlist():
    units = [{"unit": "XM1A"}, {"unit": "XM2A"}]
    bias = {"vcm": 2.7}
    control = offset_check.sweep_control(bias, {"XM2A": 1e-6}, units)
    assert control.count("alter v.xdut.vgs_xm2a dc = 1.000000000e-06") == 1
    assert control[0] == control[-2] and control[0].startswith("dc vinp 2.69975 2.70025 5e-07")
    with pytest.raises(offset_check.OffsetError, match="no unit XM9A"):
        offset_check.sweep_control(bias, {"XM9A": 1e-6}, units)
    with pytest.raises(offset_check.OffsetError, match="no unit to shift"):
        offset_check.sweep_control(bias, {}, units)


# ----------------------------------------------------------------------------
# Block and group cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Group cells, the first block layout and tt 27 C sensitivities."""
    folder = tmp_path_factory.mktemp("gradient")
    netlist = script.NETLIST
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing (make netlist writes it)")
    names = [name for name, _ in script.CELL_GROUPS]
    assert layouts.main([str(folder / "primitives"), *names]) == 0
    block = module(CELL / "layout.py", "block_layout")
    assert block.main([str(netlist), str(folder / "transconductor.gds")]) == 0
    offset_check.sensitivity(netlist, "tt", 27.0, folder / "sensitivity" / "tt_27")
    return folder


@pytest.mark.parametrize("cell, device, axis", [("s2_copy", "M13", "x"), ("pmos_mirror", "M5", "y")])
def test_linear_sum_matches_a_dc_sweep(built, cell, device, axis):
    """Each unit of one device of the cell gets its own gate source at
    1 mV/mm about the device's own centroid on the block's schematic, and
    the offset is swept. One device is taken, because the whole group
    cancels to well below the resolution of the sweep."""
    _, _, values = gradient.read_sensitivities(built / "sensitivity" / "tt_27" / "sensitivity_units.csv")
    layout = gradient.drawn_units(built / "primitives" / f"{cell}.gds", built / "primitives" / f"{cell}.spice")
    linear = gradient.group_sum(layout, (device,), values, device)

    members = [unit for unit in layout.units.values() if unit.device == device]
    area = math.fsum(unit.area for unit in members)
    centre = math.fsum(unit.area * getattr(unit, axis) for unit in members) / area
    shifts = {unit.unit: 1e-6 * (getattr(unit, axis) - centre) for unit in members}
    swept = offset_check.swept_shift(shifts, script.NETLIST, "tt", 27.0, built / "sweep" / cell)
    swept_uv = swept["shift_v"] * 1e6

    print(f"{cell} {device} along {axis}: linear sum {linear[axis + '_uv']:.3f} uV, dc sweep {swept_uv:.3f} uV")
    assert abs(linear[axis + "_uv"]) > 1.0
    assert abs(swept_uv - linear[axis + "_uv"]) <= max(0.03 * abs(swept_uv), 0.2)


def test_group_cells_cancel_a_gradient(built, capsys):
    """Every group cell holds its weighted sum to 1 uV at 1 mV/mm along x
    and y at tt 27 C."""
    script.main(["--at", "tt:27", "--folder", str(built / "sensitivity"), "--reuse",
                 "--block", str(built / "transconductor.gds"), "--primitives", str(built / "primitives")])
    cells = capsys.readouterr().out.split("group cells")[1]
    for name, _ in script.CELL_GROUPS:
        found = re.search(rf"^{name} +\d+ +(\S+) +(\S+) ", cells, re.MULTILINE)
        x_uv, y_uv = float(found.group(1)), float(found.group(2))
        print(f"{name}: {x_uv:.3f} uV along x, {y_uv:.3f} uV along y")
        assert abs(x_uv) <= 1.0 and abs(y_uv) <= 1.0, name


def test_script_prints_every_group_of_the_block_and_cells(built, capsys):
    script.main(["--at", "tt:27", "--folder", str(built / "sensitivity"), "--reuse",
                 "--block", str(built / "transconductor.gds"), "--primitives", str(built / "primitives")])
    text = capsys.readouterr().out
    block, cells = text.split("group cells")
    for name, _ in script.BLOCK_GROUPS:
        assert re.search(rf"^{name} +\d+ ", block, re.MULTILINE), name
    for name, _ in script.CELL_GROUPS:
        assert re.search(rf"^{name} +\d+ ", cells, re.MULTILINE), name
    assert re.search(r"^block vos +\d+\.\d+ uV", block, re.MULTILINE)
    assert (built / "sensitivity" / "report.txt").read_text() == text


def test_script_fails_on_sensitivities_of_another_condition(built, tmp_path):
    (tmp_path / "tt_27").mkdir()
    madeup.sensitivities(tmp_path / "tt_27" / "sensitivity_units.csv", SENSITIVITY, "ss", -40)
    with pytest.raises(gradient.GradientError, match="sensitivities of tt 27 C were written for ss -40 C"):
        script.main(["--at", "tt:27", "--folder", str(tmp_path), "--reuse",
                     "--block", str(built / "transconductor.gds"), "--primitives", str(built / "primitives")])


def test_script_fails_on_a_missing_sensitivity_file(built, tmp_path):
    with pytest.raises(gradient.GradientError, match="sensitivity file missing"):
        script.main(["--at", "ss:-40", "--folder", str(tmp_path), "--reuse",
                     "--block", str(built / "transconductor.gds"), "--primitives", str(built / "primitives")])
