# ----------------------------------------------------------------------------
# test_peer_unit_mos.py    unit MOS against the SG13_dev PCell peer
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as kdb
import pytest

from harlin.peer import PeerError, compare_devices, extract, kit_path, parse_devices, parse_value
from harlin.unit_mos import unit_mos

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "peer"
SCRIPT = Path(__file__).resolve().parent / "peer_pcell.py"
KLAYOUT_TIMEOUT = 120      # seconds
PLACEMENT_GAP = 5.0        # um between placed units

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def run_folder(label):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}-", dir=RUNS))


def draw_own(device, w, l, ng, folder, placements=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("OWN")
    unit = unit_mos(layout, device, w, l, ng=ng)
    pitch = unit.bbox.width() + PLACEMENT_GAP
    for index in range(placements):
        top.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans(index * pitch, 0)))
    path = folder / "OWN.gds"
    layout.write(str(path))
    return path


def draw_peer(device, w, l, ng, folder, klayout_path=None):
    path = folder / "PEER.gds"
    if klayout_path is None:
        klayout_path = kit_path("libs.tech", "klayout")
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    command = [
        "klayout", "-zz",
        "-rd", f"device={PCELLS[device]}", "-rd", f"w={w}", "-rd", f"l={l}",
        "-rd", f"ng={ng}", "-rd", "top=PEER", "-rd", f"out={path}",
        "-r", str(SCRIPT),
    ]
    result = subprocess.run(command, capture_output=True, text=True,
                            timeout=KLAYOUT_TIMEOUT, env=environment)
    (folder / "peer_pcell.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not path.is_file():
        raise PeerError(f"PCell peer not drawn (code {result.returncode}): {result.stderr.strip()}")
    return path


# ----------------------------------------------------------------------------
# Peer runs
# ----------------------------------------------------------------------------

CASES = [
    ("sg13_hv_nmos", 4.0, 10.0, 1),
    ("sg13_hv_nmos", 2.0, 1.0, 3),
    ("sg13_hv_nmos", 0.3, 0.45, 1),
    ("sg13_hv_pmos", 4.0, 10.0, 1),
    ("sg13_hv_pmos", 10.0, 0.5, 3),
    ("sg13_hv_pmos", 0.3, 0.4, 2),
]


@pytest.mark.parametrize("device, w, l, ng", CASES)
def test_unit_matches_pcell(device, w, l, ng):
    folder = run_folder(f"{PCELLS[device]}_w{w}_l{l}_ng{ng}")
    own = parse_devices(extract(draw_own(device, w, l, ng, folder), "OWN", folder / "own"))
    peer = parse_devices(extract(draw_peer(device, w, l, ng, folder), "PEER", folder / "peer"))
    compare_devices(own, peer)
    assert len(own) == 1
    assert own[0][0] == device
    assert own[0][1] == pytest.approx(w * ng * 1e-6)
    assert own[0][2] == pytest.approx(l * 1e-6)


def test_unit_placed_twice_counts_twice():
    folder = run_folder("own_placed_twice")
    text = extract(draw_own("sg13_hv_nmos", 2.0, 1.0, 1, folder, placements=2), "OWN", folder / "own")
    assert len([line for line in text.splitlines() if line.startswith("M")]) == 1
    devices = parse_devices(text)
    assert len(devices) == 2
    for device in devices:
        assert device[0] == "sg13_hv_nmos"
        assert device[1:3] == pytest.approx((2e-6, 1e-6))


# ----------------------------------------------------------------------------
# Comparer and parser
# ----------------------------------------------------------------------------

NETLIST = """* Extracted by KLayout
.SUBCKT OWN
X$1 \\$1 child
.ENDS OWN

.SUBCKT child \\$4
M$1 \\$1 \\$4 \\$2 \\$3 sg13_hv_nmos L=0.5u W=6u AS=1.44p AD=1.44p PS=9.44u
+ PD=9.44u rfmode=0
.ENDS child
"""

DEVICE = ("sg13_hv_nmos", 6e-6, 0.5e-6, 1.44e-12, 1.44e-12, 9.44e-6, 9.44e-6)


def mos_line(name, width):
    return f"M{name} \\$1 \\$2 \\$3 \\$4 sg13_hv_nmos L=0.5u W={width}u AS=1p AD=1p PS=4u PD=4u"


def widths(devices):
    return sorted(round(device[1] * 1e6, 6) for device in devices)


def test_parse_netlist():
    devices = parse_devices(NETLIST)
    assert len(devices) == 1
    assert devices[0][0] == "sg13_hv_nmos"
    assert devices[0][1:] == pytest.approx(DEVICE[1:])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n* only a comment\n", "no .SUBCKT"),
    (NETLIST.replace("W=6u", "W=6x"), "bad number"),
    (NETLIST.replace("AS=1.44p ", ""), "lacks AS"),
    (NETLIST.replace("M$1 \\$1", "M$1"), "garbled|lacks"),
    (NETLIST.replace("M$1", "Q$1"), "unparsed"),
    (NETLIST.replace(".ENDS child", ""), "ends inside"),
    (NETLIST.replace(".ENDS OWN", ""), "nested"),
    (NETLIST.replace(".ENDS OWN", ".ENDS child"), "closes"),
    (NETLIST + ".ENDS child\n", "without .SUBCKT"),
    (NETLIST.replace(".SUBCKT child \\$4", ".SUBCKT"), "without a name"),
    (mos_line("$9", 1) + "\n" + NETLIST, "outside"),
    (NETLIST.replace("rfmode=0", "rfmode=0 m=2"), "M=2"),
    (NETLIST.replace("rfmode=0", "rfmode=0 nf=3"), "NF=3"),
    ("+ PD=9.44u\n", "continuation"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(ValueError, match=message):
        parse_devices(text)


def test_child_placed_twice_counts_twice():
    text = f"""
.SUBCKT OWN
X$1 \\$1 child
X$2 \\$1
+ child
.ENDS OWN
.SUBCKT child \\$4
{mos_line("$1", 6)}
.ENDS child
"""
    assert widths(parse_devices(text)) == [6, 6]


def test_grandchild_counts_for_every_placement():
    text = f"""
.SUBCKT OWN
{mos_line("$1", 1)}
X$1 \\$1 \\$2 child
X$2 \\$1 \\$3 child
.ENDS OWN
.SUBCKT grandchild \\$1
{mos_line("$1", 3)}
.ENDS grandchild
.SUBCKT child \\$1 \\$2
{mos_line("$1", 2)}
X$1 \\$1 grandchild
X$2 \\$2 grandchild
.ENDS child
"""
    assert widths(parse_devices(text)) == [1, 2, 2, 3, 3, 3, 3]


def test_multiplier_counts_copies():
    text = NETLIST.replace("X$1 \\$1 child", "X$1 \\$1 child M=3")
    assert len(parse_devices(text)) == 3


def test_undefined_child_raises():
    text = NETLIST.replace("X$1 \\$1 child", "X$1 \\$1 child\nX$2 \\$1 other")
    with pytest.raises(ValueError, match="other placed in OWN is not defined"):
        parse_devices(text)


def test_two_top_circuits_raise():
    text = NETLIST + NETLIST.replace("OWN", "SECOND").split(".SUBCKT child")[0]
    with pytest.raises(ValueError, match="2 top circuits \\(OWN, SECOND\\)"):
        parse_devices(text)


LOOPS = [
    ("self", NETLIST.replace(".ENDS child", "X$1 \\$4 child\n.ENDS child"), "child -> child"),
    ("pair", NETLIST.replace(".ENDS child", "X$1 \\$4 back\n.ENDS child")
     + ".SUBCKT back \\$1\nX$1 \\$1 child\n.ENDS back\n", "child -> back -> child"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in LOOPS], ids=[case[0] for case in LOOPS])
def test_placement_loop_raises(text, message):
    with pytest.raises(ValueError, match=f"loop: {message}"):
        parse_devices(text)


@pytest.mark.parametrize("line, message", [
    ("X$1 child", "connects 0 nets to 1 pins"),
    ("X$1 \\$1 \\$2 child", "connects 2 nets to 1 pins"),
    ("X$1", "names no subcircuit"),
    ("X$1 \\$1 child W=2u", "unsupported parameter W"),
    ("X$1 \\$1 child M=1.5", "multiplier"),
    ("X$1 \\$1 child M=0", "multiplier"),
    ("X$1 \\$1 child M=", "garbled parameter"),
    ("X$1 \\$1 = child", "garbled"),
])
def test_garbled_placement_raises(line, message):
    with pytest.raises(ValueError, match=message):
        parse_devices(NETLIST.replace("X$1 \\$1 child", line))


def test_child_defined_twice_raises():
    with pytest.raises(ValueError, match="defined twice"):
        parse_devices(NETLIST + NETLIST.split(".ENDS OWN")[1])


@pytest.mark.parametrize("index", range(7))
def test_one_differing_value_fails_both_orders(index):
    changed = list(DEVICE)
    changed[index] = "sg13_hv_pmos" if index == 0 else DEVICE[index] * 1.001
    for own, peer in (([DEVICE], [tuple(changed)]), ([tuple(changed)], [DEVICE])):
        with pytest.raises(PeerError, match="differ"):
            compare_devices(own, peer)


def test_count_and_empty_fail():
    with pytest.raises(PeerError, match="count"):
        compare_devices([DEVICE, DEVICE], [DEVICE])
    with pytest.raises(PeerError, match="count"):
        compare_devices([DEVICE], [DEVICE, DEVICE])
    with pytest.raises(PeerError, match="no devices"):
        compare_devices([], [])


def test_source_and_drain_swap_is_equal():
    swapped = DEVICE[:3] + (2.0e-12, 1.44e-12, 10e-6, 9.44e-6)
    straight = DEVICE[:3] + (1.44e-12, 2.0e-12, 9.44e-6, 10e-6)
    compare_devices([swapped], [straight])


def test_missing_pcell_library_raises(tmp_path):
    with pytest.raises(PeerError, match="not drawn"):
        draw_peer("sg13_hv_nmos", 2.0, 1.0, 1, tmp_path, klayout_path=tmp_path)


def test_missing_layout_raises(tmp_path):
    with pytest.raises(PeerError, match="missing"):
        extract(tmp_path / "absent.gds", "OWN", tmp_path / "run")


def test_parse_value():
    assert parse_value("0.68p") == pytest.approx(0.68e-12)
    assert parse_value("4.68u") == pytest.approx(4.68e-6)
    assert parse_value("2") == 2.0
    with pytest.raises(ValueError):
        parse_value("1.0.2u")
