# ----------------------------------------------------------------------------
# test_guard_ring.py    guard ring parameters and shape
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from harlin import tech
from harlin.guard_ring import MAX_INNER, MIN_INNER, OUTSET, guard_ring
from harlin.unit_mos import unit_mos


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(tech.layer(layout, name)))


# ----------------------------------------------------------------------------
# Parameter errors
# ----------------------------------------------------------------------------

BAD = [
    ("kind", dict(kind="nokit")),
    ("kind", dict(kind=None)),
    ("width", dict(width=MIN_INNER - 0.005)),
    ("width", dict(width=MAX_INNER + 0.005)),
    ("width", dict(width=-5.0)),
    ("width", dict(width=0)),
    ("width", dict(width=10.002)),
    ("width", dict(width="10")),
    ("width", dict(width=float("inf"))),
    ("height", dict(height=MIN_INNER - 0.005)),
    ("height", dict(height=3.001)),
    ("height", dict(height=False)),
    ("name", dict(name="  ")),
]


@pytest.mark.parametrize("parameter, change", BAD, ids=[f"{p}-{i}" for i, (p, _) in enumerate(BAD)])
def test_bad_parameter_raises(parameter, change):
    arguments = dict(kind="ptap", width=10.0, height=5.0, name=None)
    arguments.update(change)
    with pytest.raises(ValueError, match=parameter):
        guard_ring(new_layout(), **arguments)


def test_bad_layout_raises():
    with pytest.raises(ValueError, match="layout"):
        guard_ring(None, "ptap", 10.0, 5.0)


@pytest.mark.parametrize("width, height", [(MIN_INNER, MIN_INNER), (MAX_INNER, 1.0)])
def test_limits_pass(width, height):
    guard_ring(new_layout(), "ntap", width, height)


# ----------------------------------------------------------------------------
# Reuse under one name
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("ptap", "ntap"), ("ntap", "ptap")])
def test_other_kind_under_one_name_raises(first, second):
    layout = new_layout()
    guard_ring(layout, first, 10.0, 5.0, name="ring")
    with pytest.raises(ValueError, match="name 'ring'.*other parameters.*kind"):
        guard_ring(layout, second, 10.0, 5.0, name="ring")
    assert layout.cells() == 1


@pytest.mark.parametrize("first, second", [((10.0, 5.0), (12.0, 5.0)), ((10.0, 5.0), (10.0, 6.0))])
def test_other_size_under_one_name_raises(first, second):
    layout = new_layout()
    guard_ring(layout, "ptap", *first, name="ring")
    with pytest.raises(ValueError, match="other parameters"):
        guard_ring(layout, "ptap", *second, name="ring")


def test_same_parameters_reuse_ring():
    layout = new_layout()
    first = guard_ring(layout, "ntap", 10.0, 5.0)
    second = guard_ring(layout, "ntap", 10, 5)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins and first.bbox == second.bbox
    assert layout.cells() == 1


def test_unit_under_ring_name_raises():
    layout = new_layout()
    unit_mos(layout, "sg13_hv_nmos", 2.0, 1.0, name="ring")
    with pytest.raises(ValueError, match="other parameters.*primitive 'unit_mos' against 'guard_ring'"):
        guard_ring(layout, "ptap", 10.0, 5.0, name="ring")


def test_plain_cell_under_name_raises():
    layout = new_layout()
    layout.create_cell("ring")
    with pytest.raises(ValueError, match="no primitive parameters"):
        guard_ring(layout, "ptap", 10.0, 5.0, name="ring")


# ----------------------------------------------------------------------------
# Shape
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, height", [
    ("ptap", 10.0, 5.0),
    ("ntap", 3.08, 2.28),
    ("ptap", 0.5, 40.0),
])
def test_ring_is_closed_and_contacted(kind, width, height):
    layout = new_layout()
    ring = guard_ring(layout, kind, width, height)
    inner = kdb.DBox(0, 0, width, height).to_itype(layout.dbu)

    assert ring.bbox.left < 0 and ring.bbox.bottom < 0
    assert ring.bbox == ring.cell.dbbox()
    assert abs(-ring.bbox.left - OUTSET[kind]) < 1e-9

    for name in ("Activ", "Metal1"):
        shape = region(layout, ring.cell, name).merged()
        assert shape.count() == 1, name
        polygon = next(iter(shape.each()))
        assert polygon.holes() == 1, name
        assert (shape & kdb.Region(inner)).is_empty(), name

    contacts = region(layout, ring.cell, "Cont")
    activ = region(layout, ring.cell, "Activ")
    assert (contacts - activ).is_empty()
    # every part of the tie lies within 0.5 um of a contact
    assert (activ - contacts.sized(500)).is_empty()

    sides = ring.pins["ring"]
    assert len(sides) == 4 and all(layer_name == "Metal1" for layer_name, _ in sides)
    for _, box in sides:
        box_region = kdb.Region(box.to_itype(layout.dbu))
        assert (box_region - region(layout, ring.cell, "Metal1")).is_empty()
        assert not (box_region & contacts).is_empty()

    nwell = region(layout, ring.cell, "NWell")
    psd = region(layout, ring.cell, "pSD")
    if kind == "ntap":
        assert (kdb.Region(inner) - nwell).is_empty()
        assert psd.is_empty()
    else:
        assert nwell.is_empty()
        assert (activ - psd).is_empty()
