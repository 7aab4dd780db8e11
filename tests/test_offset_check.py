# ----------------------------------------------------------------------------
# test_offset_check.py    input offset sensitivity and sample null
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
from pathlib import Path

import pytest

from harlin import ngspice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "transconductor" / "offset_check.py"

spec = importlib.util.spec_from_file_location("offset_check", SCRIPT)
offset_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_check)

OffsetError = offset_check.OffsetError

SMALL = """** made-up block
.subckt transconductor VDD VSS INP INN OUT IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I OUT:O IBIAS:I
XM1A M1_1 INP S1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM1B D1 INP M1_1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMC5 D1 VBPC P5 VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMB2 PB2 VBPC VDD VDD sg13_hv_pmos w=4u l=10u ng=1 m=1
.ends
"""

COEFFICIENTS = {"sg13_hv_nmos": 0.007, "sg13_hv_pmos": 0.0045}


def unit(name, device, model="sg13_hv_nmos", width=4e-6, length=10e-6):
    return {"unit": name, "device": device, "model": model, "w": width, "l": length, "m": 1.0}


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

def test_units_are_grouped_by_device():
    units = offset_check.read_units(SMALL)
    assert [(item["unit"], item["device"]) for item in units] == [
        ("XM1A", "M1"), ("XM1B", "M1"), ("XMC5", "MC5"), ("XMB2", "MB2")]
    assert units[2]["model"] == "sg13_hv_pmos"
    assert units[2]["w"] == pytest.approx(10e-6) and units[2]["l"] == pytest.approx(1e-6)


def test_every_unit_gets_its_own_gate_source():
    rewritten = offset_check.with_gate_sources(SMALL)
    sources = re.findall(r"^vgs_(\S+) gs_(\S+) (\S+) dc 0$", rewritten, re.MULTILINE)
    assert sources == [("XM1A", "XM1A", "INP"), ("XM1B", "XM1B", "INP"),
                       ("XMC5", "XMC5", "VBPC"), ("XMB2", "XMB2", "VBPC")]
    for name in ("XM1A", "XM1B", "XMC5", "XMB2"):
        instance = re.search(rf"^{name} \S+ (\S+) ", rewritten, re.MULTILINE)
        assert instance.group(1) == f"gs_{name}"

    # undoing the rewrite gives the netlist back exactly
    restored = re.sub(r"^vgs_.*\n", "", rewritten, flags=re.MULTILINE)
    for name, _, gate in sources:
        restored = restored.replace(f" gs_{name} ", f" {gate} ")
    assert restored == SMALL


@pytest.mark.parametrize("line", [
    "XQ1 D1 INP S1 VSS sg13_hv_nmos w=4u l=10u",
    "XM1a D1 INP S1 VSS sg13_hv_nmos w=4u l=10u",
    "XMX3 D1 INP S1 VSS sg13_hv_nmos w=4u l=10u",
    "R1 D1 S1 1k",
])
def test_instance_outside_the_name_pattern_fails(line):
    with pytest.raises(OffsetError, match="not a transistor unit"):
        offset_check.with_gate_sources(SMALL.replace(".ends", line + "\n.ends"))


@pytest.mark.parametrize("line, message", [
    ("XM9 D1 INP S1 VSS sg13_lv_nmos w=4u l=10u", "no mismatch parameter"),
    ("XM9 D1 INP S1 VSS sg13_hv_nmos w={m9_w}u l=10u", "not a plain SPICE number"),
    ("XM9 D1 INP S1 VSS sg13_hv_nmos l=10u", "gives no w"),
    ("XM1A D1 INP S1 VSS sg13_hv_nmos w=4u l=10u", "given twice"),
])
def test_unreadable_unit_fails(line, message):
    with pytest.raises(OffsetError, match=message):
        offset_check.read_units(SMALL.replace(".ends", line + "\n.ends"))


@pytest.mark.parametrize("text, message", [
    ("** empty\n", "no transconductor subcircuit"),
    (SMALL.replace("transconductor", "other"), "no transconductor subcircuit"),
    (SMALL.replace(".ends\n", ""), "no .ends"),
    (SMALL.replace("IBIAS\n", "IB\n", 1), "unexpected subcircuit ports"),
])
def test_netlist_without_the_subcircuit_fails(text, message):
    with pytest.raises(OffsetError, match=message):
        offset_check.with_gate_sources(text)


# ----------------------------------------------------------------------------
# Null check and command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_null_confirmed_just_inside_the_limit_only(sign):
    gm = 9.7e-6
    limit = offset_check.CONFIRM_FRACTION * gm * offset_check.STEP_V
    offset_check.confirm_null(sign * 0.999 * limit, gm)
    with pytest.raises(OffsetError, match="estimated vos"):
        offset_check.confirm_null(sign * 1.001 * limit, gm)


def test_command_line_has_no_monte_carlo():
    # make mc runs the offset bench through signoff, so the script keeps no sampling of its own
    with pytest.raises(SystemExit):
        offset_check.command_line().parse_args(["mc", "--samples", "40"])
    options = offset_check.command_line().parse_args(["--corner", "ss", "--temp", "85"])
    assert (options.corner, options.temp) == ("ss", 85.0)
    assert not hasattr(offset_check, "monte_carlo")


def test_sample_at_a_missing_corner_fails(tmp_path):
    with pytest.raises(OffsetError, match="no section mos_xx_mismatch"):
        offset_check.run_sample(offset_check.subcircuit_text(SMALL), offset_check.read_bias(),
                                "xx", 27, 1, tmp_path)


# ----------------------------------------------------------------------------
# Kit mismatch parameters
# ----------------------------------------------------------------------------

def test_kit_mismatch_parameters():
    coefficients = offset_check.read_mismatch()
    assert set(coefficients) == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert all(0 < value < 0.1 for value in coefficients.values())
    sigma = offset_check.threshold_sigma(unit("XM1A", "M1"), COEFFICIENTS)
    assert sigma == pytest.approx(0.007 / math.sqrt(40))


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(OffsetError, match="missing"):
        offset_check.read_mismatch(tmp_path / "nokit.lib")


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_hv_nmos_delvto_mm  = 0.007\n", "pmos_delvto_mm is missing"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_pmos_delvto_mm = abc\n",
     "not a plain SPICE number"),
    (".param sg13g2_hv_nmos_delvto_mm = 0\n.param sg13g2_hv_pmos_delvto_mm = 0.0045\n",
     "not positive"),
])
def test_missing_or_garbled_mismatch_parameter_fails(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(OffsetError, match=message):
        offset_check.read_mismatch(path)


# ----------------------------------------------------------------------------
# Output parsing and tables
# ----------------------------------------------------------------------------

LOG = """i0 = 1.0e-11
gm = 1.0e-05
d_xm1a = 5.0e-09
d_xm2a = -2.0e-09
rest = 1.0e-18
"""

UNITS = [unit("XM1A", "M1"), unit("XM2A", "M2")]


def test_sensitivity_figures_and_table():
    figures = offset_check.sensitivity_figures(LOG, UNITS)
    table = offset_check.sensitivity_table(UNITS, figures, COEFFICIENTS)
    assert [row["sensitivity"] for row in table["units"]] == pytest.approx([-0.5, 0.2])
    sigma = 7 / math.sqrt(40)
    assert table["sigma_mv"] == pytest.approx(sigma * math.sqrt(0.25 + 0.04))
    assert table["vos_v"] == pytest.approx(-1e-6)


def test_device_table_sorted_by_share_in_either_order():
    figures = offset_check.sensitivity_figures(LOG, UNITS)
    forward = offset_check.sensitivity_table(UNITS, figures, COEFFICIENTS)
    backward = offset_check.sensitivity_table(UNITS[::-1], figures, COEFFICIENTS)
    for table in (forward, backward):
        assert [row["device"] for row in table["devices"]] == ["M1", "M2"]
        assert sum(row["share"] for row in table["devices"]) == pytest.approx(1)
    assert forward["sigma_mv"] == backward["sigma_mv"]


@pytest.mark.parametrize("log", [
    LOG.replace("d_xm2a = -2.0e-09\n", ""),
    LOG.replace("d_xm2a = -2.0e-09", "d_xm2a = -2.0e-0x"),
    LOG.replace("gm = 1.0e-05", "gm = nan"),
])
def test_missing_or_garbled_sensitivity_figure_fails(log):
    with pytest.raises(ngspice.SimulationError):
        offset_check.sensitivity_figures(log, UNITS)


def test_rest_point_not_restored_fails():
    figures = offset_check.sensitivity_figures(LOG.replace("1.0e-18", "2.0e-11"), UNITS)
    with pytest.raises(OffsetError, match="rest point moved"):
        offset_check.sensitivity_table(UNITS, figures, COEFFICIENTS)


SAMPLE = "i0 = 8.0e-09\ngm = 9.6e-06\nvos = -8.3e-04\niconfirm = 4.1e-14\n"


def test_sample_figures():
    assert offset_check.sample_vos(offset_check.sample_figures(SAMPLE)) == -8.3e-04


@pytest.mark.parametrize("log", [
    SAMPLE.replace("vos = -8.3e-04\n", ""),
    SAMPLE.replace("iconfirm = 4.1e-14", "iconfirm = ***"),
])
def test_missing_or_garbled_sample_figure_fails(log):
    with pytest.raises(ngspice.SimulationError):
        offset_check.sample_figures(log)


def test_sample_with_negative_gm_fails():
    with pytest.raises(OffsetError, match="not positive"):
        offset_check.sample_vos(offset_check.sample_figures(SAMPLE.replace("9.6e-06", "-9.6e-06")))


# ----------------------------------------------------------------------------
# Runs on the schematic netlist
# ----------------------------------------------------------------------------

def test_sensitivity_of_the_schematic(schematic_netlist, tmp_path):
    result = offset_check.sensitivity(schematic_netlist, "tt", 27, tmp_path)
    devices = {row["device"]: row for row in result["devices"]}

    # each quad device is half the input, so INP-gated M1 and M4 pull vos down
    for name, sign in (("M1", -1), ("M2", +1), ("M3", +1), ("M4", -1)):
        assert 0.4 < sign * devices[name]["sensitivity"] < 0.6, name

    for name in ("MC5", "MC6", "MC7", "MC8", "MC9", "MC12"):
        assert devices[name]["share"] < 0.01, name
    assert 1 < result["sigma_mv"] < 5
    assert (tmp_path / "sensitivity_devices.csv").read_text().startswith("# written by")


def test_gate_shift_acts_as_delvto_of_opposite_sign_on_nmos_only(schematic_netlist, tmp_path):
    text = schematic_netlist.read_text()
    units = offset_check.read_units(text)
    probes = [next(item for item in units if item["model"] == model)
              for model in ("sg13_hv_nmos", "sg13_hv_pmos")]
    control = ["op"]
    for item in probes:
        name = item["unit"].lower()
        parameter = f"@n.xdut.{name}.n{item['model']}[delvto]"
        control += [f"alter v.xdut.vgs_{name} dc = 1e-3", "op",
                    f"let gate_{name} = vout#branch - op1.vout#branch", f"print gate_{name}",
                    f"alter v.xdut.vgs_{name} dc = 0",
                    f"alter {parameter} = 1e-3", "op",
                    f"let delvto_{name} = vout#branch - op1.vout#branch", f"print delvto_{name}",
                    f"alter {parameter} = 0"]
    deck = offset_check.bench("gate shift against delvto", "mos_tt",
                              offset_check.subcircuit_text(offset_check.with_gate_sources(text)),
                              offset_check.read_bias(), 27, control)
    names = [f"{kind}_{item['unit'].lower()}" for item in probes for kind in ("gate", "delvto")]
    figures = ngspice.run(deck, tmp_path, names, 60, name="delvto")

    for item, sign in zip(probes, (-1, +1)):
        name = item["unit"].lower()
        assert abs(figures[f"gate_{name}"]) > 1e-11, name
        assert figures[f"delvto_{name}"] / figures[f"gate_{name}"] == pytest.approx(sign, abs=0.05)


def test_null_of_one_sample_follows_its_seed(schematic_netlist, tmp_path):
    subcircuit = offset_check.subcircuit_text(schematic_netlist.read_text())
    bias = offset_check.read_bias()
    first, again, second = (offset_check.run_sample(subcircuit, bias, "tt", 27, seed,
                                                    tmp_path / f"run_{index}")
                            for index, seed in enumerate((1, 1, 2)))
    assert all(math.isfinite(value) and 5e-5 < abs(value) < 0.02 for value in (first, second))
    assert again == first
    assert second != first
