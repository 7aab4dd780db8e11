# ----------------------------------------------------------------------------
# test_peer_mirror.py    cascode mirror against its SG13_dev PCell peer
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import patched_copy, sizes
from harlin.netlist import group, read_subcircuit
from harlin.peer import UNNAMED, Device, PeerError, compare_nets, extract, kit_path, parse_netlist

ROOT     = Path(__file__).resolve().parents[1]
RUNS     = ROOT / "build" / "peer"
NETLIST  = ROOT / "build" / "netlist" / "transconductor.spice"
SCRIPT   = Path(__file__).resolve().parent / "peer_array_pcell.py"
FAULTS   = Path(__file__).resolve().parent / "faults"
BLOCK    = "transconductor"

KLAYOUT_TIMEOUT = 300      # seconds, PCell peer drawing
BUILD_TIMEOUT   = 300      # seconds, own build in a patched copy

# the PMOS mirror with its cascodes, and the S2 copy with the output cascode
NAMES    = ("pmos_mirror", "s2_copy")
OPEN_LEG = "P7"


def run_folder(label):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}-", dir=RUNS))


def timed_extract(gds, top, folder, label):
    start = time.monotonic()
    text = extract(gds, top, folder)
    print(f"extraction {label}: {time.monotonic() - start:.1f} s")
    return text


# ----------------------------------------------------------------------------
# Own side
# ----------------------------------------------------------------------------

def label_nets(layout, top, pins):
    """Metal2 text and pin on one track of every net, as the peer labels them."""
    text_layer = layout.layer(10, 25)
    pin_layer = layout.layer(10, 2)
    for net, shapes in sorted(pins.items()):
        tracks = [box for layer_name, box in shapes if layer_name == "Metal2"]
        if not tracks:
            raise PeerError(f"own net {net} has no Metal2 track to label")
        track = tracks[0]
        centre = track.center()
        half = min(track.width(), track.height()) / 2
        top.shapes(text_layer).insert(kdb.DText(net, kdb.DTrans(centre.x, centre.y)))
        top.shapes(pin_layer).insert(kdb.DBox(centre.x - half, track.bottom, centre.x + half, track.top))


def mirror_group(name):
    from cells.primitives.layouts import GROUPS
    found = [candidate for candidate in GROUPS if candidate.name == name]
    if len(found) != 1:
        raise PeerError(f"no mirror group {name} in cells/primitives/layouts.py")
    return found[0]


def build_own(name, path):
    """The group's cascode mirror placed in top cell OWN, every net labelled.

    Returns the primitive's pins, so that a test can find a net's tracks.
    """
    from cells.primitives.layouts import mirror_arrays
    from harlin.matched_array import cascode_mirror

    subcircuit = read_subcircuit(NETLIST, BLOCK)
    mirror, cascode, _, _, bulk, shared = mirror_arrays(subcircuit, mirror_group(name))
    layout = kdb.Layout()
    layout.dbu = 0.001
    primitive = cascode_mirror(layout, mirror, cascode, bulk, name=name, shared_drains=shared)
    top = layout.create_cell("OWN")
    top.insert(kdb.DCellInstArray(primitive.cell.cell_index(), kdb.DTrans()))
    label_nets(layout, top, primitive.pins)
    layout.write(str(path))
    return primitive.pins


# ----------------------------------------------------------------------------
# PCell peer
# ----------------------------------------------------------------------------

def peer_units(name):
    """Schematic units of the group and the own array's dummies, as JSON units."""
    from cells.primitives.layouts import mirror_arrays

    subcircuit = read_subcircuit(NETLIST, BLOCK)
    chosen = mirror_group(name)
    _, instances, _ = group(subcircuit, chosen.mirror + chosen.cascode)
    units = [dict(name=instance.name, model=instance.model, w=instance.w, l=instance.l,
                  ng=instance.ng, drain=instance.drain, gate=instance.gate,
                  source=instance.source, bulk=instance.bulk)
             for instance in instances]

    # Each array draws its dummies at its widest member's W, with all four
    # terminals on the bulk net.
    mirror, cascode, _, _, bulk, _ = mirror_arrays(subcircuit, chosen)
    for array in (mirror, cascode):
        if array is None:
            continue
        count = sum(pattern.count("d") for pattern in array.patterns)
        width = max(member.w for member in array.members)
        for _ in range(count):
            units.append(dict(name=f"dummy{len(units)}", model=array.unit.device, w=width,
                              l=array.unit.l, ng=array.unit.fingers,
                              drain=bulk, gate=bulk, source=bulk, bulk=bulk))
    return units


def draw_peer(units, folder, klayout_path=None, flatten=True):
    spec = folder / "peer_units.json"
    spec.write_text(json.dumps({"units": units, "flatten": flatten}, indent=1))
    path = folder / "PEER.gds"
    if klayout_path is None:
        klayout_path = kit_path("libs.tech", "klayout")
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    command = ["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={path}",
               "-rd", f"root={ROOT}", "-rd", "top=PEER", "-r", str(SCRIPT)]
    result = subprocess.run(command, capture_output=True, text=True,
                            timeout=KLAYOUT_TIMEOUT, env=environment)
    (folder / "peer_array_pcell.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not path.is_file():
        raise PeerError(f"PCell peer not drawn (code {result.returncode}): {result.stderr.strip()}")
    return path


# ----------------------------------------------------------------------------
# Runs shared by the cases
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def peers():
    """Peer extraction of each group, made once for every case."""
    made = {}

    def get(name):
        if name not in made:
            folder = run_folder(f"peer_{name}")
            units = peer_units(name)
            text = timed_extract(draw_peer(units, folder), "PEER", folder / "peer", f"peer {name}")
            made[name] = (units, parse_netlist(text))
        return made[name]
    return get


@pytest.fixture(scope="module")
def owns():
    made = {}

    def get(name):
        if name not in made:
            folder = run_folder(f"own_{name}")
            pins = build_own(name, folder / "OWN.gds")
            text = timed_extract(folder / "OWN.gds", "OWN", folder / "own", f"own {name}")
            made[name] = (folder / "OWN.gds", pins, parse_netlist(text))
        return made[name]
    return get


def shorted(devices):
    return [device for device in devices
            if len({device.drain, device.gate, device.source, device.bulk}) == 1]


# ----------------------------------------------------------------------------
# Own against peer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_group_matches_pcell_peer(name, peers, owns):
    _, peer = peers(name)
    _, _, own = owns(name)
    merged = compare_nets(own, peer)

    # Stages and width come from sizes.spice and not from group(), which
    # made both the own array and the peer's units.
    chosen = mirror_group(name)
    stages, width = 0, 0.0
    for device in chosen.mirror + chosen.cascode:
        prefix = device.lower()
        w, series, parallel = sizes(f"{prefix}_w", f"{prefix}_series", f"{prefix}_parallel")
        stages += int(series)
        width += w * series * parallel

    # every stage of a device and every cascode is one merged device
    assert merged == stages, "merged devices differ from the stages of sizes.spice"
    dummies = shorted(own)
    drawn = [device for device in own if device not in dummies]
    assert sum(device.w for device in drawn) == pytest.approx(width * 1e-6), \
        "drawn width differs from sizes.spice"


@pytest.mark.parametrize("name", NAMES)
def test_deck_drops_dummies_on_both_sides(name, peers, owns):
    units, peer = peers(name)
    _, _, own = owns(name)
    drawn = [unit for unit in units if not unit["name"].startswith("dummy")]
    assert len(drawn) < len(units)
    assert shorted(peer) == [] and shorted(own) == []
    for devices in (own, peer):
        assert sum(device.w for device in devices) == pytest.approx(sum(unit["w"] * 1e-6 for unit in drawn))


def test_deck_keeps_dummies_shorted_in_the_parent():
    # PCells kept as cells of their own: the short is made outside them
    folder = run_folder("peer_hierarchy")
    unit = dict(model="sg13_hv_pmos", w=10.0, l=1.0, ng=1, bulk="VDD")
    units = [dict(unit, name="dummy0", drain="VDD", gate="VDD", source="VDD"),
             dict(unit, name="MA", drain="P5", gate="D1", source="VDD"),
             dict(unit, name="MB", drain="P5", gate="D1", source="VDD"),
             dict(unit, name="dummy3", drain="VDD", gate="VDD", source="VDD")]
    text = timed_extract(draw_peer(units, folder, flatten=False), "PEER", folder / "peer", "peer hierarchy")
    devices = parse_netlist(text)
    assert len(devices) == 4
    assert len(shorted(devices)) == 2
    assert all(device.drain == "VDD" and device.bulk == "VDD" for device in shorted(devices))


# ----------------------------------------------------------------------------
# Faults that the peer test must see
# ----------------------------------------------------------------------------

def test_open_leg_fails(peers, owns):
    _, peer = peers("pmos_mirror")
    gds, pins, _ = owns("pmos_mirror")
    folder = run_folder("own_open_leg")

    # the cuts sit in the primitive's cell, placed once at the origin
    layout = kdb.Layout()
    layout.read(str(gds))
    cuts = layout.cell("pmos_mirror").shapes(layout.layer(19, 0))
    tracks = kdb.Region()
    for layer_name, box in pins[OPEN_LEG]:
        if layer_name == "Metal2":
            tracks.insert(box.to_itype(layout.dbu))
    removed = [shape for shape in cuts.each() if not tracks.interacting(kdb.Region(shape.polygon)).is_empty()]
    assert len(removed) >= 2
    for shape in removed:
        cuts.erase(shape)
    layout.write(str(folder / "OWN.gds"))

    own = parse_netlist(timed_extract(folder / "OWN.gds", "OWN", folder / "own", "own open leg"))
    with pytest.raises(PeerError, match="differ") as failure:
        compare_nets(own, peer)
    assert OPEN_LEG in str(failure.value)


# Each patch puts final-stage units of two legs on the other leg's drain
# track, the first in the lowest mirror row and the second in the two
# lowest rows.
@pytest.mark.parametrize("patch", ["mirror_drain_swap.patch", "mirror_drain_swap_pair.patch"])
def test_swapped_units_fail(patch, peers):
    _, peer = peers("pmos_mirror")
    folder = run_folder(f"own_{Path(patch).stem}")
    copy = patched_copy(folder / "copy", FAULTS / patch)

    # the own mirror is built by this file run as a script on the copy
    environment = dict(os.environ, PYTHONPATH=f"{copy}{os.pathsep}{ROOT}")
    command = [sys.executable, str(Path(__file__).resolve()), "pmos_mirror", str(folder / "OWN.gds"),
               str(copy)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT,
                            env=environment, cwd=folder)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

    own = parse_netlist(timed_extract(folder / "OWN.gds", "OWN", folder / "own", f"own {Path(patch).stem}"))
    with pytest.raises(PeerError, match="(?s)differ.*own only"):
        compare_nets(own, peer)


# ----------------------------------------------------------------------------
# Comparer and parser
# ----------------------------------------------------------------------------

NETLIST_TEXT = """* Extracted by KLayout
.SUBCKT OWN VDD D1 P5
X$1 P5 D1 VDD VDD unit
X$2 P5 D1 VDD VDD unit
X$3 VDD VDD VDD VDD unit
.ENDS OWN
.SUBCKT unit \\$1 \\$2 \\$3 \\$4
M$1 \\$1 \\$2 \\$3 \\$4 sg13_hv_pmos L=1u W=10u AS=3.4p AD=2p PS=20.68u
+ PD=12u rfmode=0
.ENDS unit
"""


def device(drain="P5", gate="D1", source="VDD", bulk="VDD", w=10e-6, l=1e-6,
           areas=(3.4e-12, 2e-12), perimeters=(20.68e-6, 12e-6), name="M$1"):
    return Device(name, "sg13_hv_pmos", drain, gate, source, bulk, w, l,
                  areas[0], areas[1], perimeters[0], perimeters[1])


def test_parse_nets_through_placements():
    devices = parse_netlist(NETLIST_TEXT)
    assert [(d.name, d.drain, d.gate, d.source, d.bulk) for d in devices] == [
        ("X$1/M$1", "P5", "D1", "VDD", "VDD"),
        ("X$2/M$1", "P5", "D1", "VDD", "VDD"),
        ("X$3/M$1", "VDD", "VDD", "VDD", "VDD"),
    ]
    assert devices[0].w == pytest.approx(10e-6)
    assert devices[0].area_source == pytest.approx(3.4e-12)
    assert devices[0].perimeter_drain == pytest.approx(12e-6)


def test_nameless_and_inner_nets():
    text = NETLIST_TEXT.replace("X$1 P5 D1", "X$1 \\$7 D1").replace(
        ".ENDS unit", "M$2 \\$1 \\$9 inner \\$4 sg13_hv_pmos L=1u W=1u AS=1p AD=1p PS=4u PD=4u\n.ENDS unit")
    devices = parse_netlist(text)
    assert devices[0].drain == f"{UNNAMED}$7"
    assert devices[1].gate == f"{UNNAMED}X$1/$9"
    assert devices[1].source == "X$1/inner"
    assert devices[3].gate == f"{UNNAMED}X$2/$9"


def test_copies_of_a_placement():
    devices = parse_netlist(NETLIST_TEXT.replace("X$1 P5 D1 VDD VDD unit", "X$1 P5 D1 VDD VDD unit M=2"))
    assert [d.name for d in devices][:2] == ["X$1#1/M$1", "X$1#2/M$1"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (NETLIST_TEXT.replace("W=10u", "W=ten"), "bad number"),
    (NETLIST_TEXT.replace("AS=3.4p ", ""), "lacks AS"),
    (NETLIST_TEXT.replace("M$1 \\$1", "M$1"), "garbled|lacks"),
    (NETLIST_TEXT.replace("X$3 VDD VDD VDD VDD unit", "X$3 VDD VDD VDD unit"), "connects 3 nets to 4 pins"),
    (NETLIST_TEXT.replace(".SUBCKT unit \\$1 \\$2", ".SUBCKT unit \\$1 \\$1"), "pin \\$1 twice"),
    (NETLIST_TEXT.replace(".ENDS OWN", ""), "nested"),
    (NETLIST_TEXT.replace("M$1", "R$1"), "unparsed"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(ValueError, match=message):
        parse_netlist(text)


def test_equal_lists_pass():
    assert compare_nets([device(), device(name="M$2")], [device(w=20e-6, areas=(6.8e-12, 4e-12),
                                                               perimeters=(41.36e-6, 24e-6))]) == 1


def test_source_and_drain_exchanged_is_equal():
    swapped = device(drain="VDD", source="P5", areas=(2e-12, 3.4e-12), perimeters=(12e-6, 20.68e-6))
    compare_nets([swapped], [device()])
    compare_nets([device(), swapped], [device(), device()])


@pytest.mark.parametrize("field, value", [
    ("drain", "P7"), ("gate", "D2"), ("source", "M5_1"), ("bulk", "VSS"), ("w", 10.01e-6), ("l", 1.01e-6),
    ("areas", (3.4e-12, 2.01e-12)), ("perimeters", (20.68e-6, 12.1e-6)),
])
def test_one_difference_fails_both_orders(field, value):
    changed = device(**{field: value})
    for own, peer in (([device()], [changed]), ([changed], [device()])):
        with pytest.raises(PeerError, match="differ"):
            compare_nets(own, peer)


def test_missing_or_extra_device_fails_both_orders():
    for own, peer in (([device()], [device(), device(drain="P7")]),
                      ([device(), device(drain="P7")], [device()])):
        with pytest.raises(PeerError, match="only"):
            compare_nets(own, peer)


def test_different_lengths_are_not_merged():
    own = [device(), device(l=2e-6)]
    peer = [device(w=20e-6, areas=(6.8e-12, 4e-12), perimeters=(41.36e-6, 24e-6))]
    with pytest.raises(PeerError, match="differ"):
        compare_nets(own, peer)


def test_order_of_unmerged_devices_does_not_matter():
    short, long = device(), device(l=2e-6, w=20e-6)
    compare_nets([short, long], [long, short])
    crossed = device(l=2e-6, w=10e-6), device(w=20e-6)
    for own, peer in (([short, long], list(crossed)), (list(crossed), [short, long])):
        with pytest.raises(PeerError, match="differ"):
            compare_nets(own, peer)


@pytest.mark.parametrize("scale, equal", [(1 + 0.5e-6, True), (1 + 2e-6, False),
                                          (1 - 0.5e-6, True), (1 - 2e-6, False)])
def test_tolerance_edges(scale, equal):
    changed = device(w=10e-6 * scale)
    for own, peer in (([device()], [changed]), ([changed], [device()])):
        if equal:
            compare_nets(own, peer)
        else:
            with pytest.raises(PeerError, match="differ"):
                compare_nets(own, peer)


def test_nameless_net_fails():
    with pytest.raises(PeerError, match="nameless"):
        compare_nets([device(drain=f"{UNNAMED}$3")], [device(drain=f"{UNNAMED}$3")])


def test_empty_side_fails():
    with pytest.raises(PeerError, match="no devices"):
        compare_nets([], [device()])
    with pytest.raises(PeerError, match="no devices"):
        compare_nets([device()], [])


# ----------------------------------------------------------------------------
# PCell peer script
# ----------------------------------------------------------------------------

GOOD_UNIT = dict(name="MA", model="sg13_hv_pmos", w=10.0, l=1.0, ng=1,
                 drain="P5", gate="D1", source="VDD", bulk="VDD")


def test_missing_deck_raises(tmp_path, monkeypatch):
    layout = kdb.Layout()
    layout.create_cell("OWN")
    layout.write(str(tmp_path / "OWN.gds"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PeerError, match="kit file missing"):
        extract(tmp_path / "OWN.gds", "OWN", tmp_path / "run")


def test_missing_pcell_library_raises(tmp_path):
    with pytest.raises(PeerError, match="not drawn"):
        draw_peer([GOOD_UNIT], tmp_path, klayout_path=tmp_path)


@pytest.mark.parametrize("units, message", [
    ([], "no list of units"),
    ([dict(GOOD_UNIT, model="nokit_pmos")], "unknown model"),
    ([{key: value for key, value in GOOD_UNIT.items() if key != "gate"}], "lacks gate"),
    ([dict(GOOD_UNIT, w=-1)], "w must be a positive"),
    ([dict(GOOD_UNIT, ng=1.5)], "ng must be"),
    ([dict(GOOD_UNIT, drain="")], "drain must be a net"),
    ([GOOD_UNIT, dict(GOOD_UNIT, bulk="VSS")], "one bulk net"),
    ([GOOD_UNIT, dict(GOOD_UNIT, model="sg13_hv_nmos")], "one model"),
])
def test_garbled_description_raises(tmp_path, units, message):
    with pytest.raises(PeerError, match=message):
        draw_peer(units, tmp_path)


# ----------------------------------------------------------------------------
# Own build in a patched copy
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    group_name, out_path, copy_root = sys.argv[1:4]
    import harlin
    if not Path(harlin.__file__).resolve().is_relative_to(Path(copy_root).resolve()):
        sys.exit(f"harlin imported from {harlin.__file__}, not from the copy {copy_root}")
    build_own(group_name, Path(out_path))
