# ----------------------------------------------------------------------------
# test_tie_reach.py    distance of every unit to a tie, as drawn
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import patched_copy
from harlin.matched_array import Array, ArrayError, Member, Unit, matched_array
from harlin.tech import layer

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = ROOT / "tests" / "faults" / "tie_reach.patch"
LIMIT  = 20.0        # LU.b, um
STEP   = 0.01        # resolution of the measurement, um

sys.path.insert(0, str(ROOT / "cells" / "primitives"))

import layouts  # noqa: E402


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def largest_distance(layout, cell):
    """Largest distance in um from any point of a unit's Activ to tap Activ.

    Unit Activ is Activ that a gate crosses, and tap Activ (the ring and the
    tie columns) is the rest, so the figure comes from the drawn shapes
    alone. A cell with units and no tap gives infinity.
    """
    activ = kdb.Region(cell.begin_shapes_rec(layer(layout, "Activ"))).merged()
    gates = kdb.Region(cell.begin_shapes_rec(layer(layout, "GatPoly")))
    units = activ.interacting(gates)
    taps = activ.not_interacting(gates)
    if units.is_empty():
        raise ValueError(f"{cell.name}: no unit Activ")
    if taps.is_empty():
        return float("inf")
    span = units.bbox() + taps.bbox()
    low, high = 0, span.width() + span.height()
    if not (units - taps.sized(high)).is_empty():
        return float("inf")
    while high - low > round(STEP / layout.dbu):
        middle = (low + high) // 2
        if (units - taps.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def boxes_layout(units, taps):
    """A made-up cell of unit Activ boxes, each crossed by a gate, and taps."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for box in units:
        cell.shapes(layer(layout, "Activ")).insert(kdb.DBox(*box))
        left, bottom, right, top = box
        middle = (left + right) / 2
        cell.shapes(layer(layout, "GatPoly")).insert(kdb.DBox(middle - 0.25, bottom - 0.2,
                                                              middle + 0.25, top + 0.2))
    for box in taps:
        cell.shapes(layer(layout, "Activ")).insert(kdb.DBox(*box))
    return layout, cell


def test_measurement_of_one_unit_against_its_hand_value():
    # unit from x = 0 to 10, tap from x = 30.01, so its left edge lies 30.01 away
    layout, cell = boxes_layout([(0, 0, 10, 2)], [(30.01, -5, 31, 7)])
    assert largest_distance(layout, cell) == pytest.approx(30.01, abs=STEP)


@pytest.mark.parametrize("order", [0, 1])
def test_measurement_reports_the_farther_of_two_units(order):
    units = [(0, 0, 4, 2), (40, 0, 44, 2)]
    taps = [(-20.5, -5, -20, 7), (44.5, -5, 45, 7)]
    units = units if order == 0 else units[::-1]
    layout, cell = boxes_layout(units, taps)
    assert largest_distance(layout, cell) == pytest.approx(24.0, abs=STEP)


def test_measurement_without_taps_or_units():
    layout, cell = boxes_layout([(0, 0, 4, 2)], [])
    assert largest_distance(layout, cell) == float("inf")
    layout, cell = boxes_layout([], [(0, 0, 1, 1)])
    with pytest.raises(ValueError, match="no unit Activ"):
        largest_distance(layout, cell)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Four rows of 2 x 2 units of four members at two fingers of 8.7 um, drawn
# first with one pattern in every row, put eight nets on Metal3 jumpers
# between the array and the right side of the ring. Before the ring was
# placed from its real distance, the middle of the last stretch lay 21.5 um
# from any tie. Odd shares now stand in reversed row pairs, which gives
# twelve jumpers, and the packed array puts them over the middle of the
# array, so the ring stands next to the last unit. Without a ring, dAd had
# no tie at all and dAAAAd left its end units 33 um from one.

FOUR = tuple(Member(f"M{letter}", letter, 4.0, 2, 2, f"D{letter}", f"G{letter}", "VSS")
             for letter in "ABCD")
ONE  = Member("MA", "A", 4.0, 1, 1, "DA", "GA", "VSS")
FIVE = Member("MA", "A", 4.0, 1, 4, "DA", "GA", "VSS")

CASES = {
    "jumper_strip": (Array(Unit("sg13_hv_nmos", 8.7, 2), FOUR, ("dABCDd", "dDCBAd") * 2), True),
    "no_ring_one":  (Array(Unit("sg13_hv_nmos", 10.0), (ONE,), ("dAd",)), False),
    "no_ring_four": (Array(Unit("sg13_hv_nmos", 10.0), (FIVE,), ("dAAAAd",)), False),
}


def draw(name):
    array, ring = CASES[name]
    layout = kdb.Layout()
    layout.dbu = 0.001
    primitive = matched_array(layout, array, "VSS", name=name, ring=ring)
    return layout, primitive.cell


def jumpers(layout, cell):
    return kdb.Region(cell.begin_shapes_rec(layer(layout, "Metal3"))).merged().count()


def test_jumper_case_has_its_twelve_jumpers():
    layout, cell = draw("jumper_strip")
    assert jumpers(layout, cell) == 12


@pytest.mark.parametrize("name", sorted(CASES))
def test_every_unit_lies_within_reach_of_a_tie(name):
    layout, cell = draw(name)
    assert largest_distance(layout, cell) < LIMIT


@pytest.mark.parametrize("cell", layouts.GROUPS + layouts.ARRAYS,
                         ids=[cell.name for cell in layouts.GROUPS + layouts.ARRAYS])
def test_primitive_test_layouts_keep_every_unit_within_reach(cell):
    layout, _ = layouts.build(cell)
    assert largest_distance(layout, layout.top_cell()) < LIMIT


def test_unit_wider_than_twice_the_reach_is_refused():
    wide = Array(Unit("sg13_hv_nmos", 10.0, 4), (ONE,), ("dAd",))
    layout = kdb.Layout()
    layout.dbu = 0.001
    with pytest.raises(ArrayError, match="from a tie with a tie column beside every unit"):
        matched_array(layout, wide, "VSS", ring=False)


# ----------------------------------------------------------------------------
# Planted plan error
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Largest distances of the cases drawn from a copy of harlin/ whose
    plan closes a ringless row with a ring that is not drawn."""
    folder = tmp_path_factory.mktemp("tie_reach")
    patched_copy(folder, PATCH)

    script = (f"import json, sys; sys.path.insert(0, {str(Path(__file__).parent)!r}); "
              "import harlin, test_tie_reach as t; "
              "print(json.dumps([harlin.__file__] + "
              "[t.largest_distance(*t.draw(name)) for name in sorted(t.CASES)]))")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    source, *distances = json.loads(result.stdout)
    assert Path(source).is_relative_to(folder)
    return dict(zip(sorted(CASES), distances))


@pytest.mark.parametrize("name", [
    "no_ring_one",
    "no_ring_four",
    pytest.param("jumper_strip", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the jumpers stand over the array since the packed array, so the first "
        "plan's ring one pitch past the row's end is right for this case and the planted plan "
        "no longer shows on it"))),
])
def test_cases_fail_when_the_plan_misplaces_the_ring(planted, name):
    print(f"{name}: {planted[name]:.2f} um from a tie on the planted plan")
    assert planted[name] > LIMIT
