# ----------------------------------------------------------------------------
# test_unit_mos.py    unit MOS parameters, pins and outline
# ----------------------------------------------------------------------------

import json
import math
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from harlin import tech
from harlin.unit_mos import unit_mos

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------------
# Parameter errors
# ----------------------------------------------------------------------------

BAD = [
    ("device", dict(device="nokit_nmos")),
    ("device", dict(device=None)),
    ("l", dict(l=10.005)),
    ("l", dict(l=0.445)),
    ("l", dict(device=PMOS, l=0.395)),
    ("w", dict(w=0.295)),
    ("w", dict(w=10.005)),
    ("w", dict(w=1.002)),
    ("w", dict(w=-2.0)),
    ("w", dict(w=0)),
    ("w", dict(w="2")),
    ("w", dict(w=float("nan"))),
    ("w", dict(w=True)),
    ("ng", dict(ng=0)),
    ("ng", dict(ng=-1)),
    ("ng", dict(ng=1.5)),
    ("ng", dict(ng="3")),
    ("ng", dict(ng=True)),
    ("ng", dict(ng=101)),
    ("series", dict(series=0)),
    ("series", dict(series=2.0)),
    ("dummies", dict(dummies="yes")),
    ("name", dict(name="")),
]


@pytest.mark.parametrize("parameter, change", BAD, ids=[f"{p}-{i}" for i, (p, _) in enumerate(BAD)])
def test_bad_parameter_raises(parameter, change):
    arguments = dict(device=NMOS, w=2.0, l=1.0, ng=1, series=1, dummies=True, name=None)
    arguments.update(change)
    with pytest.raises(ValueError, match=parameter):
        unit_mos(new_layout(), **arguments)


def test_bad_layout_raises():
    with pytest.raises(ValueError, match="layout"):
        unit_mos("layout", NMOS, 2.0, 1.0)
    layout = kdb.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        unit_mos(layout, NMOS, 2.0, 1.0)


@pytest.mark.parametrize("device, w, l", [
    (NMOS, 10.0, 10.0),
    (NMOS, 0.3, 0.45),
    (PMOS, 0.3, 0.40),
    (PMOS, 10.0, 10.0),
])
def test_limits_pass(device, w, l):
    unit_mos(new_layout(), device, w, l)


def test_name_clash_raises():
    layout = new_layout()
    unit_mos(layout, NMOS, 2.0, 1.0, name="unit")
    with pytest.raises(ValueError, match="name"):
        unit_mos(layout, NMOS, 4.0, 1.0, name="unit")


def test_same_name_reuses_cell():
    layout = new_layout()
    first = unit_mos(layout, NMOS, 2.0, 1.0)
    second = unit_mos(layout, NMOS, 2.0, 1.0)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins


# NMOS and PMOS units of one size share an outline, and so do the pmos units
# of l = 0.4 with and without dummies, so only the parameters tell them apart.
CLASHES = [
    ("device", dict(device=NMOS), dict(device=PMOS)),
    ("series", dict(device=NMOS), dict(device=NMOS, series=2)),
    ("ng", dict(device=NMOS), dict(device=NMOS, ng=2)),
    ("dummies", dict(device=PMOS, l=0.4), dict(device=PMOS, l=0.4, dummies=False)),
]
SAME_OUTLINE = [case for case in CLASHES if case[0] in ("device", "dummies")]


def clash_unit(layout, change, name=None):
    arguments = dict(w=2.0, l=1.0, name=name)
    arguments.update(change)
    return unit_mos(layout, **arguments)


@pytest.mark.parametrize("parameter, first, second", CLASHES, ids=[case[0] for case in CLASHES])
def test_other_parameters_under_one_name_raise_both_orders(parameter, first, second):
    for drawn, wanted in ((first, second), (second, first)):
        layout = new_layout()
        clash_unit(layout, drawn, name="unit")
        with pytest.raises(ValueError, match=f"name 'unit'.*other parameters.*{parameter}"):
            clash_unit(layout, wanted, name="unit")
        assert layout.cells() == 1


@pytest.mark.parametrize("parameter, first, second", SAME_OUTLINE, ids=[case[0] for case in SAME_OUTLINE])
def test_clashing_units_share_outline(parameter, first, second):
    layout = new_layout()
    assert clash_unit(layout, first).bbox == clash_unit(layout, second).bbox


def test_same_parameters_under_one_name_reuse_cell():
    layout = new_layout()
    first = unit_mos(layout, PMOS, 2.0, 0.4, ng=2, series=2, dummies=False, name="unit")
    second = unit_mos(layout, PMOS, 2, 0.4, ng=2, series=2, dummies=False, name="unit")
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins and first.bbox == second.bbox
    assert layout.cells() == 1


def test_plain_cell_under_name_raises():
    layout = new_layout()
    layout.create_cell("unit")
    with pytest.raises(ValueError, match="no primitive parameters"):
        unit_mos(layout, NMOS, 2.0, 1.0, name="unit")


# ----------------------------------------------------------------------------
# Pins and outline
# ----------------------------------------------------------------------------

SIZES = [
    (NMOS, 0.3, 0.45, 1, 1),
    (NMOS, 4.0, 10.0, 1, 1),
    (NMOS, 2.0, 1.0, 3, 1),
    (NMOS, 1.0, 0.5, 2, 3),
    (PMOS, 0.3, 0.4, 1, 1),
    (PMOS, 10.0, 0.5, 3, 1),
    (PMOS, 2.0, 2.0, 4, 2),
    (NMOS, 2.0, 1.0, 1, 1, False),
]


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(tech.layer(layout, name)))


def on_bbox_grid(value):
    return abs(value / 0.01 - round(value / 0.01)) < 1e-6


@pytest.mark.parametrize("case", SIZES)
def test_pins_and_outline(case):
    device, w, l, ng, series = case[:5]
    dummies = case[5] if len(case) > 5 else True
    layout = new_layout()
    unit = unit_mos(layout, device, w, l, ng=ng, series=series, dummies=dummies)
    bbox = unit.bbox

    assert bbox.left == 0 and bbox.bottom == 0
    assert all(on_bbox_grid(value) for value in (bbox.right, bbox.top))
    assert (bbox + unit.cell.dbbox()) == bbox

    assert sorted(unit.pins) == ["D", "G", "S"]
    metal2 = region(layout, unit.cell, "Metal2")
    boxes = []
    for name, shapes in unit.pins.items():
        assert len(shapes) == 1, name
        layer_name, box = shapes[0]
        assert layer_name == "Metal2"
        assert box.width() >= 0.4 - 1e-9
        assert abs(box.top - bbox.top) < 1e-9
        assert (kdb.Region(box.to_itype(layout.dbu)) - metal2).is_empty(), name
        boxes.append(box)
    boxes.sort(key=lambda box: box.left)
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= 0.6 - 1e-9

    for name in ("Metal3", "Via2", "Metal4", "Via3"):
        assert region(layout, unit.cell, name).is_empty(), name

    nwell = region(layout, unit.cell, "NWell")
    psd = region(layout, unit.cell, "pSD")
    assert nwell.is_empty() == (device == NMOS)
    assert psd.is_empty() == (device == NMOS)
    assert not region(layout, unit.cell, "ThickGateOx").is_empty()


@pytest.mark.parametrize("dummies, stripes", [(True, 2), (False, 0)])
def test_dummy_stripes_off_activ(dummies, stripes):
    layout = new_layout()
    unit = unit_mos(layout, NMOS, 2.0, 1.0, ng=2, dummies=dummies)
    poly = region(layout, unit.cell, "GatPoly").merged()
    activ = region(layout, unit.cell, "Activ")
    assert poly.count() == 1 + stripes
    assert poly.not_interacting(activ).count() == stripes


def test_series_gates_are_joined():
    layout = new_layout()
    unit = unit_mos(layout, NMOS, 1.0, 0.5, ng=2, series=3, dummies=False)
    gates = region(layout, unit.cell, "GatPoly") & region(layout, unit.cell, "Activ")
    assert gates.count() == 6
    assert region(layout, unit.cell, "GatPoly").merged().count() == 1


# ----------------------------------------------------------------------------
# Rule values against the kit
# ----------------------------------------------------------------------------

def test_rule_values_match_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "python",
                "sg13g2_pycell_lib", "sg13g2_tech.json")
    kit = json.loads(path.read_text())["techParams"]
    for key, value in tech.RULES.items():
        assert key in kit, key
        assert math.isclose(float(kit[key]), value), key
    for device, prefix in ((NMOS, "nmosHV"), (PMOS, "pmosHV")):
        limits = tech.DEVICES[device]
        assert kit[f"{prefix}_model"] == device
        assert math.isclose(float(kit[f"{prefix}_minL"].rstrip("u")), limits["min_l"])
        assert math.isclose(float(kit[f"{prefix}_minW"].rstrip("u")), limits["min_w"])
        assert math.isclose(float(kit[f"{prefix}_maxL"].rstrip("u")), limits["max_l"])
        assert math.isclose(float(kit[f"{prefix}_maxW"].rstrip("u")), limits["max_w"])


def test_metal_layers_match_kit_map():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#"):
            table.setdefault((words[0], words[1]), (int(words[2]), int(words[3])))
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert tech.LAYERS[metal] == table[(metal, "NET,SPNET,PIN,LEFPIN,VIA")]
        assert tech.LAYERS[metal + ".pin"] == table[(metal, "PIN,LEFPIN")]
        assert tech.LAYERS[metal + ".text"] == table[("NAME", metal + "/PIN")]
    for via in ("Via1", "Via2", "Via3"):
        assert tech.LAYERS[via] == table[(via, "VIA")]


def test_unknown_layer_raises():
    with pytest.raises(ValueError, match="layer"):
        tech.layer(new_layout(), "Metal9")


def test_snap():
    assert tech.snap(0.1234) == 0.125
    assert tech.snap(-0.0026) == -0.005
    assert tech.on_grid(10.0) and not tech.on_grid(10.002)


def test_front_end_layers_match_kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                "rule_decks", "layers_def.drc")
    text = path.read_text()
    names = {
        "Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw",
        "nSD": "nsd_drw", "pSD": "psd_drw", "NWell": "nwell_drw",
        "ThickGateOx": "thickgateox_drw", "Substrate": "substrate_drw",
        "TEXT": "text_drw",
    }
    for name, variable in names.items():
        number, datatype = tech.LAYERS[name]
        assert re.search(rf"^{variable}\s*=\s*\w+\({number},\s*{datatype}\)", text, re.MULTILINE), name
