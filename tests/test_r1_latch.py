# ----------------------------------------------------------------------------
# test_r1_latch.py    one operating point from two starts
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from conftest import bench_deck, schematic, sizes, units_of
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "sim" / "r1"

IB, = sizes("ib")

CONDITIONS = [("tt", 27), ("ff", -40), ("ss", -40)]
STARTS = (0.8, 2.5)
NODES = ["s1", "s2", "d1", "d2", "d10", "d13", "n12", "vbpc", "vbnc", "p5", "p6"]

# Two solutions count as one when no node differs by more than 1 mV.
TOLERANCE_V = 1e-3
IMBALANCE = 0.01
LIMIT_S = 60


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_circuit():
    body = bench_deck("op").split(".control")[0]
    return body.split("\n", 1)[1]


def current_of(device):
    """Sum of the unit currents of the drain-end stage of an NMOS device."""
    drain = next(row[2] for row in schematic().TOPOLOGY if row[0] == device)
    units = [unit for unit, _, unit_drain, *_ in units_of(device) if unit_drain == drain]
    return " + ".join(f"@n.xdut.x{unit.lower()}.nsg13_hv_nmos[ids]" for unit in units)


def deck(cell, corner, temp, start):
    lines = [
        f"r1 latch check at {corner} {temp} C, M13 gate from {start} V",
        ".param vdd=3.3",
        f".lib {ngspice.corner_library()} mos_{corner}",
        f".temp {temp}",
        cell,
        bench_circuit(),
        f".nodeset v(xdut.d13)={start}",
        ".control",
        "op",
    ]
    for node in NODES:
        lines += [f"let v_{node} = v(xdut.{node})", f"print v_{node}"]
    lines += [
        f"let i1 = {current_of('M1')}",
        f"let i2 = {current_of('M2')}",
        "print i1",
        "print i2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve(cell, corner, temp, start, folder):
    figures = [f"v_{node}" for node in NODES] + ["i1", "i2"]
    return ngspice.run(deck(cell, corner, temp, start), folder, figures, LIMIT_S,
                       name=f"op_{corner}_{temp}_{start}")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def worst_difference(first, second):
    """Node with the largest voltage difference between two solutions."""
    names = [name for name in first if name.startswith("v_")]
    if not names or set(names) != {name for name in second if name.startswith("v_")}:
        raise ValueError("the two solutions do not name the same nodes")
    name = max(names, key=lambda node: abs(first[node] - second[node]))
    return name, abs(first[name] - second[name])


def imbalance(solution, ib):
    return abs(solution["i1"] - solution["i2"]) / ib


def problems(first, second, ib):
    found = []
    node, difference = worst_difference(first, second)
    if difference > TOLERANCE_V:
        found.append(f"two solutions: {node} differs by {difference * 1e3:.1f} mV")
    for label, solution in (("first", first), ("second", second)):
        if imbalance(solution, ib) > IMBALANCE:
            found.append(f"{label} start: I1 {solution['i1'] * 1e6:.3f} uA, "
                         f"I2 {solution['i2'] * 1e6:.3f} uA")
    return found


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp", CONDITIONS)
def test_block_has_one_balanced_solution(corner, temp, schematic_netlist):
    cell = schematic_netlist.read_text()
    folder = RUNS / f"{corner}_{temp}"
    first, second = (solve(cell, corner, temp, start, folder) for start in STARTS)
    assert problems(first, second, IB) == []


def drain_units():
    """Instance and model of a unit at the drain end of every device."""
    found = {}
    for device, _, drain, *_ in schematic().TOPOLOGY:
        instance, model = next((unit, model) for unit, model, unit_drain, *_ in units_of(device)
                               if unit_drain == drain)
        found[device] = (instance.lower(), model)
    return found


@pytest.mark.parametrize("vdiff", [0.3, -0.3])
def test_every_device_saturated_at_ff_cold(vdiff, schematic_netlist):
    # MB2 and MB4 are meant to sit at the edge of triode under their cascodes.
    cell = schematic_netlist.read_text()
    units = {device: unit for device, unit in drain_units().items()
             if device not in ("MB2", "MB4")}
    circuit = bench_circuit()
    driven = circuit.replace(".param vdiff = 0\n", f".param vdiff = {vdiff}\n")
    assert driven != circuit
    lines = [f"saturation at ff -40 C, V = {vdiff}", ".param vdd=3.3",
             f".lib {ngspice.corner_library()} mos_ff", ".temp -40", cell, driven,
             ".control", "op"]
    figures = []
    for device, (instance, model) in units.items():
        for quantity in ("vds", "vdss"):
            figure = f"{device.lower()}_{quantity}"
            lines += [f"let {figure} = abs(@n.xdut.x{instance}.n{model}[{quantity}])",
                      f"print {figure}"]
            figures.append(figure)
    lines += [".endc", ".end"]
    result = ngspice.run("\n".join(lines) + "\n", RUNS / "saturation", figures, LIMIT_S,
                         name=f"sat_{vdiff}")
    short = [device for device in units
             if result[f"{device.lower()}_vds"] < result[f"{device.lower()}_vdss"]]
    assert short == []


def test_copy_ratio_of_three_is_caught(schematic_netlist):
    # Two more copies of M14 beside it make its copy ratio three, past the latch.
    cell = schematic_netlist.read_text()
    extra = []
    for chain in (1, 2):
        for instance, model, drain, gate, source, bulk, width, length in units_of("M14"):
            drain, source = (re.sub(r"^M14_", f"M14_X{chain}_", node) for node in (drain, source))
            extra.append(f"X{instance}X{chain} {drain} {gate} {source} {bulk} {model} "
                         f"w={width:g}u l={length:g}u ng=1 m=1")
    latched = re.sub(r"^(\.ends)", "\n".join(extra) + r"\n\1", cell, count=1, flags=re.MULTILINE)
    assert latched != cell
    folder = RUNS / "ratio_three"
    first, second = (solve(latched, "tt", 27, start, folder) for start in STARTS)
    assert problems(first, second, IB) != []


def test_starts_reach_both_states_of_a_bistable_pair():
    # Two cross-coupled inverters show that the two starts do steer ngspice.
    pair = "\n".join([
        "vdd VDD 0 3.3",
        "xp1 A B VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1",
        "xn1 A B 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1",
        "xp2 B A VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1",
        "xn2 B A 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1",
    ])
    states = []
    for start in STARTS:
        text = (f"bistable pair\n.lib {ngspice.corner_library()} mos_tt\n{pair}\n"
                f".nodeset v(a)={start}\n.control\nop\nlet v_a = v(a)\nprint v_a\n.endc\n.end\n")
        states.append(ngspice.run(text, RUNS / "bistable", ["v_a"], LIMIT_S,
                                  name=f"pair_{start}")["v_a"])
    assert states[0] < 0.1 and states[1] > 3.2


# ----------------------------------------------------------------------------
# Judgement on made-up solutions
# ----------------------------------------------------------------------------

def made_up(offset=0.0, i1=IB, i2=IB):
    return {"v_s1": 1.0, "v_d13": 0.85 + offset, "i1": i1, "i2": i2}


def test_difference_just_past_tolerance_fails():
    assert problems(made_up(), made_up(1.1e-3), IB) != []
    assert problems(made_up(), made_up(0.9e-3), IB) == []


def test_worst_node_in_both_orders():
    first = {"v_s1": 1.0, "v_d13": 0.85}
    second = {"v_s1": 1.002, "v_d13": 0.86}
    assert worst_difference(first, second) == ("v_d13", pytest.approx(0.01))
    first, second = {"v_s1": 1.0, "v_d13": 0.85}, {"v_s1": 1.02, "v_d13": 0.851}
    assert worst_difference(first, second) == ("v_s1", pytest.approx(0.02))


def test_imbalance_just_past_limit_fails():
    assert problems(made_up(), made_up(i2=IB * 1.011), IB) != []
    assert problems(made_up(i1=IB * 1.011), made_up(), IB) != []
    assert problems(made_up(), made_up(i2=IB * 1.009), IB) == []


def test_missing_node_fails():
    with pytest.raises(ValueError):
        worst_difference({"v_s1": 1.0, "v_d13": 0.85}, {"v_s1": 1.0})
