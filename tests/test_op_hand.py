# ----------------------------------------------------------------------------
# test_op_hand.py    op bench supply current against the hand value
# ----------------------------------------------------------------------------
import pytest

from conftest import budget_rows, schematic_deck
from harlin import ngspice

TEMP = 27


def test_supply_current_against_the_hand_value(tmp_path, schematic_netlist):
    """op.idd_ua on the schematic at tt 27 C against the budget table's Idd,
    five mirror branches of Ia and five of I_B (M3, M4, the reference and the
    two bias branches).

    I_B is a tenth of the hand total, so 5% holds the hand's ideal mirrors and
    puts I_B counted twice, or left out, outside.
    """
    figures = ngspice.run(schematic_deck("op", schematic_netlist, TEMP), tmp_path, ["idd_ua"], 60,
                          name="op")
    row = budget_rows()["tt", TEMP]
    expected, ib = row.idd * 1e6, row.ib * 1e6
    assert figures["idd_ua"] == pytest.approx(expected, rel=0.05)
    assert figures["idd_ua"] + ib != pytest.approx(expected, rel=0.05)
    assert figures["idd_ua"] - ib != pytest.approx(expected, rel=0.05)
