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

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def run_folder(label):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}-", dir=RUNS))


def draw_own(device, w, l, ng, folder):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("OWN")
    unit = unit_mos(layout, device, w, l, ng=ng)
    top.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans()))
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


# ----------------------------------------------------------------------------
# Comparer and parser
# ----------------------------------------------------------------------------

NETLIST = """* Extracted by KLayout
.SUBCKT OWN
M$1 \\$1 \\$4 \\$2 \\$3 sg13_hv_nmos L=0.5u W=6u AS=1.44p AD=1.44p PS=9.44u
+ PD=9.44u rfmode=0
X$1 \\$1 child
.ENDS OWN
"""

DEVICE = ("sg13_hv_nmos", 6e-6, 0.5e-6, 1.44e-12, 1.44e-12, 9.44e-6, 9.44e-6)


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
    (NETLIST.replace("X$1", "Q$1"), "unparsed"),
    (NETLIST.replace(".ENDS OWN", ""), "inside"),
    ("+ PD=9.44u\n", "continuation"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(ValueError, match=message):
        parse_devices(text)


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
