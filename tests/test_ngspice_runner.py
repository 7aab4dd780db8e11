# ----------------------------------------------------------------------------
# test_ngspice_runner.py    guarded ngspice runner
# ----------------------------------------------------------------------------
import time
from pathlib import Path

import pytest

from harlin import ngspice

RUNS = Path(__file__).resolve().parents[1] / "build" / "sim" / "runner"

KIT_DEVICE = """kit device
.lib {library} mos_tt
vg g 0 1.2
vd d 0 1.5
xm d g 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
.control
op
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
"""

# About a billion time steps, far beyond any guard used here.
ENDLESS = """endless
r1 a 0 1k
c1 a 0 1n
i1 0 a sin(0 1m 1meg)
.control
tran 1n 1 0 1n
let never = 1
print never
.endc
.end
"""


def kit_device():
    return KIT_DEVICE.format(library=ngspice.corner_library())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_kit_device_gives_its_figure():
    figures = ngspice.run(kit_device(), RUNS / "kit", ["id_ua"], 60, name="kit")
    assert 1 < figures["id_ua"] < 100
    init = (RUNS / "kit" / ".spiceinit").read_text()
    assert "osdi" in init and "set num_threads=1" in init


def test_guard_expiry_fails_and_names_the_figure():
    started = time.monotonic()
    with pytest.raises(ngspice.SimulationError, match="never"):
        ngspice.run(ENDLESS, RUNS / "endless", ["never"], 2, name="endless")
    assert time.monotonic() - started < 20


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="gm_uav"):
        ngspice.run(kit_device(), RUNS / "missing", ["id_ua", "gm_uav"], 60, name="missing")


def test_garbled_figure_fails():
    deck = "garbled\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho gm_uav = abc\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.run(deck, RUNS / "garbled", ["gm_uav"], 60, name="garbled")


def test_unknown_model_fails():
    deck = "unknown\nxm d g 0 0 nokit_nmos w=1u l=1u\nvd d 0 1\nvg g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="unknown subckt.*nokit_nmos"):
        ngspice.run(deck, RUNS / "unknown", ["id_ua"], 60, name="unknown")


@pytest.mark.parametrize("statement", [".nodeset v(nothere)=1", ".ic v(nothere)=1"])
def test_ignored_statement_fails(statement):
    deck = kit_device().replace(".control", f"{statement}\n.control")
    with pytest.raises(ngspice.SimulationError, match="non-existent node - nothere"):
        ngspice.run(deck, RUNS / "ignored", ["id_ua"], 60, name="ignored")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_reads_figures():
    text = "Note: something\nid_ua = 1.500000e+01\nother = 2\n"
    assert ngspice.parse_figures(text, ["id_ua"]) == {"id_ua": 15.0}


@pytest.mark.parametrize("line", ["id_ua = nan", "id_ua = inf", "id_ua = 1.2.3", "id_ua = "])
def test_parse_refuses_bad_values(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures(line + "\n", ["id_ua"])


def test_parse_refuses_two_different_values():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.parse_figures("id_ua = 1\nid_ua = 2\n", ["id_ua"])


def test_parse_refuses_error_lines():
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.parse_figures("Error: no such vector\nid_ua = 1\n", ["id_ua"])


def test_parse_refuses_warning_lines():
    text = "Warning : Nodeset on non-existent node - xdut.d13, ignored\nid_ua = 1\n"
    with pytest.raises(ngspice.SimulationError, match="Nodeset on non-existent"):
        ngspice.parse_figures(text, ["id_ua"])
