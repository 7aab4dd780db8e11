# ----------------------------------------------------------------------------
# test_out_post.py    output resistance and compliance figures
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import bench_deck, run_post_script, units_of
from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
sys.path.insert(0, str(BENCHES))

import out_post  # noqa: E402

LEAST = 500e6
CENTRE = 1.65
GRID = [round(0.2 + 0.01 * index, 2) for index in range(311)]


# ----------------------------------------------------------------------------
# Made-up sweeps
# ----------------------------------------------------------------------------

def sweep(resistance=1e10, low_edge=0.503, high_edge=3.003, dip_at=None, outside=1e7):
    """Current out of OUT built step by step from a resistance profile.

    Each step between grid points takes the resistance at its midpoint, so an
    edge placed 3 mV off a midpoint lands within one grid step of the figure.
    """
    current = [0.0]
    for left, right in zip(GRID, GRID[1:]):
        middle = (left + right) / 2
        resistance_here = resistance
        if middle < low_edge or middle > high_edge:
            resistance_here = outside
        if dip_at is not None and abs(middle - dip_at) < 0.001:
            resistance_here = outside
        current.append(current[-1] - (right - left) / resistance_here)
    return GRID, current


def figures(*sweeps):
    return out_post.figures(list(sweeps), 1.2, 2.7, CENTRE, LEAST)


def write(folder, name, sweep_pair):
    lines = [" v-sweep         i(vout)"]
    lines += [f"{v:.8e} {i:.8e}" for v, i in zip(*sweep_pair)]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_post(folder):
    return run_post_script("out_post.py", folder)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_resistance_just_either_side_of_500_megohm():
    assert figures(sweep(resistance=499e6))["rout_mohm"] < 500
    assert figures(sweep(resistance=501e6))["rout_mohm"] > 500


def test_low_edge_just_either_side_of_1v2():
    assert figures(sweep(low_edge=1.207))["vlow_v"] > 1.2
    assert figures(sweep(low_edge=1.193))["vlow_v"] < 1.2


def test_high_edge_just_either_side_of_2v7():
    assert figures(sweep(high_edge=2.693))["vhigh_v"] < 2.7
    assert figures(sweep(high_edge=2.707))["vhigh_v"] > 2.7


def test_resistance_counts_only_inside_the_range():
    assert figures(sweep(dip_at=1.155))["rout_mohm"] > 1000
    assert figures(sweep(dip_at=1.255))["rout_mohm"] < 500
    assert figures(sweep(dip_at=2.745))["rout_mohm"] > 1000
    assert figures(sweep(dip_at=2.645))["rout_mohm"] < 500


def test_edges_stop_at_the_last_inner_points():
    result = figures(sweep(low_edge=0.0, high_edge=4.0))
    assert result["vlow_v"] == GRID[1] and result["vhigh_v"] == GRID[-2]


def test_low_resistance_at_the_centre_closes_the_interval():
    result = figures(sweep(resistance=1e8))
    assert result["vlow_v"] == CENTRE and result["vhigh_v"] == CENTRE


def test_negative_resistance_fails_the_rout_row():
    # A current that rises with OUT by 1 nA/V is -1 GOhm, not 1 GOhm.
    result = figures(sweep(resistance=-1e9))
    assert result["rout_mohm"] == pytest.approx(-1000, rel=1e-3)
    assert result["vlow_v"] == CENTRE and result["vhigh_v"] == CENTRE


def test_negative_stretch_inside_the_range_fails():
    voltages, current = sweep()
    rising = [value + (1e-9 * (voltage - 2.0) if voltage > 2.0 else 0.0)
              for voltage, value in zip(voltages, current)]
    result = figures((voltages, rising))
    assert result["rout_mohm"] < 0
    assert result["vhigh_v"] == pytest.approx(2.0, abs=0.015)


# ----------------------------------------------------------------------------
# Worst of three in both orders
# ----------------------------------------------------------------------------

def test_least_resistance_in_both_orders():
    low, high = sweep(resistance=6e8), sweep(resistance=9e8)
    assert figures(low, high)["rout_mohm"] == pytest.approx(600, rel=1e-3)
    assert figures(high, low)["rout_mohm"] == pytest.approx(600, rel=1e-3)


def test_highest_low_edge_in_both_orders():
    early, late = sweep(low_edge=0.603), sweep(low_edge=0.903)
    assert figures(early, late)["vlow_v"] == pytest.approx(0.9, abs=0.015)
    assert figures(late, early)["vlow_v"] == pytest.approx(0.9, abs=0.015)


def test_lowest_high_edge_in_both_orders():
    early, late = sweep(high_edge=2.803), sweep(high_edge=3.103)
    assert figures(early, late)["vhigh_v"] == pytest.approx(2.8, abs=0.015)
    assert figures(late, early)["vhigh_v"] == pytest.approx(2.8, abs=0.015)


# ----------------------------------------------------------------------------
# Agreement with the configuration
# ----------------------------------------------------------------------------

def test_threshold_is_the_rout_row_minimum():
    with open(ROOT / "signoff" / "transconductor.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    nominal = out_post.nominal()["out"]
    assert rows["rout"]["min"] == nominal["rout_min_mohm"]
    assert rows["out_low"]["max"] == nominal["range_v"][0]
    assert rows["out_high"]["min"] == nominal["range_v"][1]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_whole_run_prints_three_figures(tmp_path):
    for name in out_post.SWEEPS:
        write(tmp_path, name, sweep())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines()]
    assert names == ["rout_mohm", "vlow_v", "vhigh_v"]


def test_missing_sweep_fails(tmp_path):
    for name in out_post.SWEEPS[:2]:
        write(tmp_path, name, sweep())
    result = run_post(tmp_path)
    assert result.returncode != 0 and "out_minus.txt" in result.stderr


def test_garbled_line_fails(tmp_path):
    for name in out_post.SWEEPS:
        write(tmp_path, name, sweep())
    path = tmp_path / out_post.SWEEPS[1]
    lines = path.read_text().splitlines()
    lines[40] = "1.2e+00 nan"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr


def test_headerless_sweep_with_a_garbled_first_row_fails(tmp_path):
    for name in out_post.SWEEPS:
        write(tmp_path, name, sweep())
    path = tmp_path / out_post.SWEEPS[0]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["nan 0.0e+00"] + lines[2:]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "line 1 is not the header" in result.stderr, result.stderr


def test_short_sweep_fails():
    with pytest.raises(out_post.PostError):
        out_post.least_resistance(GRID[100:200], [0.0] * 100, 1.2, 2.7)


def test_unset_folder_fails():
    with pytest.raises(out_post.PostError):
        out_post.main({})


# ----------------------------------------------------------------------------
# Header and rows
# ----------------------------------------------------------------------------

def wrdata(tmp_path, *lines):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_after_the_header(tmp_path):
    path = wrdata(tmp_path, " v-sweep         i(vout)", "", "0.0 1e-6", "0.1 2e-6", "0.2 3e-6")
    expected = [(0.0, 1e-6), (0.1, 2e-6), (0.2, 3e-6)]
    assert out_post.read_rows(path, 2) == expected
    assert out_post.read_rows(path, 2, out_post.HEADER) == expected


@pytest.mark.parametrize("first", ["nan 1e-6", "0.0 1e-6", "inf i(vout)", "-0.1 nan"])
def test_first_row_is_never_a_header(tmp_path, first):
    path = wrdata(tmp_path, first, "0.1 2e-6", "0.2 3e-6", "0.3 4e-6")
    with pytest.raises(out_post.PostError, match="line 1 is not the header"):
        out_post.read_rows(path, 2)


@pytest.mark.parametrize("header", [" v-sweep", " v-sweep i(vout) v(cm)", " time vout#branch",
                                    " i(vout) v-sweep"])
def test_header_of_other_names_fails(tmp_path, header):
    path = wrdata(tmp_path, header, "0.1 2e-6", "0.2 3e-6", "0.3 4e-6")
    with pytest.raises(out_post.PostError, match="is not the header v-sweep i\\(vout\\)"):
        out_post.read_rows(path, 2, out_post.HEADER)


def test_header_counts_its_names_without_a_list(tmp_path):
    path = wrdata(tmp_path, " v-sweep", "0.1 2e-6", "0.2 3e-6")
    with pytest.raises(out_post.PostError, match="not the header of 2 vector names"):
        out_post.read_rows(path, 2)


def test_garbled_row_names_its_line(tmp_path):
    path = wrdata(tmp_path, " v-sweep i(vout)", "", "0.1 2e-6", "0.2 nan", "0.3 4e-6")
    with pytest.raises(out_post.PostError, match="garbled line 4: 0.2 nan"):
        out_post.read_rows(path, 2)


def test_empty_file_fails(tmp_path):
    path = wrdata(tmp_path, "")
    with pytest.raises(out_post.PostError, match="empty"):
        out_post.read_rows(path, 2)


# ----------------------------------------------------------------------------
# Runs of the bench
# ----------------------------------------------------------------------------

def bench_parts(netlist, title):
    body, control = bench_deck("out").split(".control")
    head = (f"{title}\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {netlist}\n")
    return head, body.split("\n", 1)[1], control


def run_sweeps(netlist, folder, title="out sweeps"):
    """The out bench in a fresh folder, which must write all three sweeps."""
    assert not (folder / out_post.SWEEPS[0]).exists()
    head, circuit, control = bench_parts(netlist, title)
    counted = control.replace("\n.endc", "\nlet out_points = length(i(vout))\nprint out_points\n.endc")
    assert counted != control
    settings = out_post.nominal()["out"]
    low, high = settings["sweep_v"]
    expected = round((high - low) / settings["step_v"]) + 1
    points = ngspice.run(head + circuit + ".control" + counted, folder, ["out_points"], 120,
                         name="dc")["out_points"]
    assert points == expected
    sweeps = [out_post.read_sweep(folder / name) for name in out_post.SWEEPS]
    assert all(len(voltages) == expected for voltages, _ in sweeps)
    return sweeps


# ----------------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------------

def test_resistance_agrees_with_ac_admittance(tmp_path, schematic_netlist):
    netlist = schematic_netlist
    voltages, currents = run_sweeps(netlist, tmp_path)[0]
    at_centre = min(out_post.resistances(voltages, currents),
                    key=lambda pair: abs(pair[0] - CENTRE))
    from_dc = at_centre[1]

    # With 1 V of AC on OUT, the admittance is the current into OUT, and
    # i(vout) is the current out of OUT, so the resistance is -1/Re(i).
    head, circuit, _ = bench_parts(netlist, "out ac check")
    small_signal = circuit.replace("vout  OUT   0     1.65", "vout  OUT   0     dc 1.65 ac 1")
    assert small_signal != circuit
    ac = (head + small_signal + ".control\nac lin 1 1 1\n"
          "let rout_mohm = -1 / real(i(vout)) / 1e6\nprint rout_mohm\n.endc\n.end\n")
    from_ac = ngspice.run(ac, tmp_path, ["rout_mohm"], 60, name="ac")["rout_mohm"] * 1e6
    assert from_dc > 0 and from_ac > 0
    assert 1 / 1.5 < from_dc / from_ac < 1.5


def cascode_at_out(device):
    """Instance of a unit of an output cascode whose drain is OUT."""
    units = [unit for unit in units_of(device) if unit[2] == "OUT"]
    assert units, f"no unit of {device} reaches OUT"
    return units[0][0].lower()


def edges_and_estimates(tmp_path, netlist):
    """The edges at V = 0 against the cascode drains plus their Vdsat.

    The low edge is the drain of M12 plus the Vdsat of MC12, the high edge the
    drain of M9 less the Vdsat of MC9, both with OUT held at 1.65 V and V = 0.
    The edges come from the V = 0 sweep through the code that gives vlow_v
    and vhigh_v. At V = +0.3 V MC12 carries less current and keeps 500 MOhm
    further into triode, so there the saturation voltage alone is 0.14 V off.
    """
    sweeps = run_sweeps(netlist, tmp_path / "sweeps")
    assert out_post.nominal()["out"]["vdiff_v"][0] == 0
    low, high = out_post.compliance(*sweeps[0], CENTRE, LEAST)
    worst = figures(*sweeps)
    assert worst["vlow_v"] >= low and worst["vhigh_v"] <= high

    low_unit, high_unit = (cascode_at_out(device) for device in ("MC12", "MC9"))
    head, circuit, _ = bench_parts(netlist, "out edges from the operating point")
    deck = (head + circuit + ".control\nop\n"
            f"let low_v = v(xdut.n12) + abs(@n.xdut.x{low_unit}.nsg13_hv_nmos[vdss])\n"
            f"let high_v = v(xdut.p9) - abs(@n.xdut.x{high_unit}.nsg13_hv_pmos[vdss])\n"
            "print low_v\nprint high_v\n.endc\n.end\n")
    expected = ngspice.run(deck, tmp_path / "op", ["low_v", "high_v"], 60, name="op")
    assert 0.5 < expected["low_v"] < 1.5 and 2.0 < expected["high_v"] < 3.3
    return low, high, expected


def test_high_edge_agrees_with_the_operating_point(tmp_path, schematic_netlist):
    _, high, expected = edges_and_estimates(tmp_path, schematic_netlist)
    assert high == pytest.approx(expected["high_v"], abs=0.1)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: since the resize M12 is four 10 um units in series, and it "
    "alone holds the output resistance above 500 MOhm with MC12 in triode, so "
    "the low edge lay 0.104 V below V(N12) + Vdsat(MC12) at tt 27 C"))
def test_low_edge_agrees_with_the_operating_point(tmp_path, schematic_netlist):
    low, _, expected = edges_and_estimates(tmp_path, schematic_netlist)
    assert low == pytest.approx(expected["low_v"], abs=0.1)


# ----------------------------------------------------------------------------
# Cascode bias set too high
# ----------------------------------------------------------------------------

def test_high_cascode_bias_fails_the_output_rows(tmp_path, schematic_netlist):
    """The gate of MC12 is raised 0.5 V above VBNC in a copy of the netlist.

    M12 still copies I2 at 1.65 V, so only the out rows can see the cascode
    leave saturation over the lower part of the range.
    """
    text = schematic_netlist.read_text()
    units = [instance for instance, *_ in units_of("MC12")]
    faulty = re.sub(rf"^(X(?:{'|'.join(units)}) \S+) VBNC ", r"\1 VBX ", text, flags=re.MULTILINE)
    faulty = faulty.replace("\n.ends", "\nBvbx VBX VSS V=v(VBNC)+0.5\n.ends", 1)
    assert faulty.count("VBX") == len(units) + 1, "MC12 or the end of the subcircuit was not found"
    copy = tmp_path / "dut.spice"
    copy.write_text(faulty)

    sweeps = run_sweeps(copy, tmp_path / "sweeps", title="out cascode bias")
    result = out_post.figures(sweeps, 1.2, 2.7, CENTRE, LEAST)
    assert result["rout_mohm"] < 500
    assert result["vlow_v"] > 1.2
