# ----------------------------------------------------------------------------
# test_netlist.py    schematic instances and their stacks
# ----------------------------------------------------------------------------

import pytest

from harlin.netlist import NetlistError, group, read_subcircuit, spice_text, stack_of

TEXT = """* made-up block
.subckt block VDD VSS OUT G
XM1A M1_1 G VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM1B M1_1 G VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM1C OUT G M1_1 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM1D OUT G M1_1 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM2 G G VDD VDD sg13_hv_pmos
+ w=10u l=10u ng=1 m=1
XMN1 OUT VSS VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
.ends
"""


def read(tmp_path, text=TEXT):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return read_subcircuit(path, "block")


def test_stack_of_two_stages(tmp_path):
    block = read(tmp_path)
    stack = stack_of(block.instances, "M1")
    assert (stack.series, stack.parallel) == (2, 2)
    assert (stack.source, stack.drain, stack.gate, stack.bulk) == ("VDD", "OUT", "G", "VDD")
    assert (stack.w, stack.l, stack.ng) == (10.0, 10.0, 1)
    single = stack_of(block.instances, "M2")
    assert (single.series, single.parallel, single.drain) == (1, 1, "G")


def test_group_ports_and_copy(tmp_path):
    block = read(tmp_path)
    stacks, instances, ports = group(block, ["M1", "M2"])
    assert [stack.name for stack in stacks] == ["M1", "M2"]
    assert ports == ["VDD", "OUT", "G"]
    text = spice_text("pair", ports, instances, "the block")
    assert ".subckt pair VDD OUT G" in text
    assert text.count("\nXM1") == 4


@pytest.mark.parametrize("old, new, message", [
    ("XM1D OUT G M1_1", "XM1D OUT G VDD", "4 units do not make stages of 3"),
    ("XM1D OUT G M1_1", "XM1D X G M1_1", "source M1_1 and drain X are no stage of M1"),
    ("XM1D OUT G M1_1 VDD sg13_hv_pmos w=10u", "XM1D OUT G M1_1 VDD sg13_hv_pmos w=4u", "w 4.0 differs"),
    ("XM1B M1_1 G", "XM1B M1_1 H", "gate H differs"),
])
def test_stack_refuses(tmp_path, old, new, message):
    block = read(tmp_path, TEXT.replace(old, new))
    with pytest.raises(NetlistError, match=message):
        stack_of(block.instances, "M1")


@pytest.mark.parametrize("old, new, message", [
    ("ng=1 m=1\nXM1B", "ng=1 m=2\nXM1B", "m=2"),
    ("XM2 G G VDD VDD sg13_hv_pmos", "XM2 G G VDD VDD nokit_pmos", "unknown device"),
    ("XMN1 OUT VSS VSS VSS", "XMN1 OUT VSS VSS", "unknown device|four nodes"),
    ("w=8u", "w=8x", "cannot read the number"),
    ("w=8u", "q=8u", "cannot read the parameter"),
    ("XM1B", "XM1A", "appears twice"),
    (".ends", "", "no complete"),
    ("XMN1", "RMN1", "cannot read"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        read(tmp_path, TEXT.replace(old, new, 1))


def test_stages_of_unequal_units(tmp_path):
    text = TEXT.replace("XM1C OUT G M1_1", "XM1C M1_2 G M1_1").replace(
        "XM1D OUT G M1_1 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1",
        "\n".join(f"XM1{unit} OUT G M1_2 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1" for unit in "DEF"))
    with pytest.raises(NetlistError, match="stages hold unequal units"):
        stack_of(read(tmp_path, text).instances, "M1")


def test_missing_netlist_and_device(tmp_path):
    with pytest.raises(NetlistError, match="netlist missing"):
        read_subcircuit(tmp_path / "none.spice", "block")
    with pytest.raises(NetlistError, match="no device MZ"):
        group(read(tmp_path), ["M1", "MZ"])
    with pytest.raises(NetlistError, match="no unit of MZ"):
        stack_of(read(tmp_path).instances, "MZ")
