# ----------------------------------------------------------------------------
# test_members_bench.py    made-up array members against their schematic
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import NOMINAL, printed, run_post_script, with_root
from harlin import ngspice

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "primitives" / "benches"
DECK    = BENCHES / "members.spice"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "cells" / "primitives"))

import layouts    # noqa: E402
import nmos_post  # noqa: E402

with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}

BENCH   = nmos_post.BENCHES["members"]
IB      = 1.445e-6
CELLS   = {cell.name: cell for cell in layouts.ARRAYS}

# row: figure, drawn current, copy current
MEMBERS = {
    "nmos_array_ma": ("n_ma_error_pct", "n_ma_a", "n_ref_ma"),
    "nmos_array_mb": ("n_mb_error_pct", "n_mb_a", "n_ref_mb"),
    "pmos_array_ma": ("p_ma_error_pct", "p_ma_a", "p_ref_ma"),
    "pmos_array_mb": ("p_mb_error_pct", "p_mb_a", "p_ref_mb"),
}


# ----------------------------------------------------------------------------
# Post
# ----------------------------------------------------------------------------

def write_point(folder, values, names=BENCH.vectors):
    row = " ".join(f"{value:.15e}" for value in [0.0021, *(values[name] for name in names)])
    (folder / BENCH.point).write_text(f" xnmos.vss {' '.join(names)}\n {row}\n")


def equal_point(**change):
    values = {name: IB for name in BENCH.vectors}
    values.update(change)
    return values


def run_post(folder):
    return run_post_script("members_post.py", folder, benches=BENCHES)


def test_rows_read_the_figures_the_post_prints(tmp_path):
    write_point(tmp_path, equal_point())
    figures = printed(run_post(tmp_path))
    for row, (figure, _, _) in MEMBERS.items():
        assert ROWS[row]["figure"] == f"members.{figure}"
        assert figures[figure] == 0


def test_post_reads_what_the_deck_writes():
    written = re.search(r"^wrdata members_op\.txt (.+)$", DECK.read_text(), re.MULTILINE)
    assert written and tuple(written.group(1).split()) == BENCH.vectors


@pytest.mark.parametrize("row", sorted(MEMBERS))
@pytest.mark.parametrize("side", [-1, 1])
def test_error_just_either_side_of_its_limit(tmp_path, row, side):
    figure, drawn, _ = MEMBERS[row]
    limit = ROWS[row]["max"] if side > 0 else ROWS[row]["min"]
    assert ROWS[row]["min"] == -ROWS[row]["max"]
    for scale, inside in ((0.99, True), (1.01, False)):
        write_point(tmp_path, equal_point(**{drawn: IB * (1 + limit / 100 * scale)}))
        error = printed(run_post(tmp_path))[figure]
        assert (ROWS[row]["min"] <= error <= ROWS[row]["max"]) == inside, (row, error)


@pytest.mark.parametrize("row", sorted(MEMBERS))
def test_drawn_over_copy_in_both_orders(tmp_path, row):
    figure, drawn, copy = MEMBERS[row]
    write_point(tmp_path, equal_point(**{drawn: 1.1 * IB}))
    assert printed(run_post(tmp_path))[figure] == pytest.approx(10.0)
    write_point(tmp_path, equal_point(**{copy: 1.1 * IB}))
    assert printed(run_post(tmp_path))[figure] == pytest.approx(100 / 1.1 - 100)


@pytest.mark.parametrize("garble", ["missing", "nan", "negative", "other names"])
def test_missing_or_garbled_point_fails(tmp_path, garble):
    if garble == "nan":
        write_point(tmp_path, equal_point(p_mb_a=float("nan")))
    elif garble == "negative":
        write_point(tmp_path, equal_point(n_ref_mb=-IB))
    elif garble == "other names":
        names = list(BENCH.vectors)
        names[0], names[1] = names[1], names[0]
        write_point(tmp_path, equal_point(), names)
    result = run_post(tmp_path)
    assert result.returncode != 0 and not result.stdout, result.stdout


# ----------------------------------------------------------------------------
# Deck on the schematic
# ----------------------------------------------------------------------------

def schematic_run(folder, change=None):
    """The deck with both made-up arrays as their schematic netlists. change
    edits the drawn cell's text, never the copy's."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = []
    for name, cell in CELLS.items():
        _, text = layouts.build(cell)
        drawn = change(name, text) if change else text
        (folder / f"{name}.spice").write_text(drawn)
        (folder / f"{name}_reference.cir").write_text(layouts.reference_text(name, text))
        includes.append(f".include {folder / f'{name}.spice'}")
    body = with_root(DECK.read_text()).split("\n", 1)[1]
    body = body.replace(str(ROOT / "build" / "primitives"), str(folder))
    assert body.count(str(folder)) == 2, "the deck no longer includes the two copies"
    deck = "\n".join(["members", f".param vdd={NOMINAL['bias']['vdd_v']:g}",
                      f".lib {ngspice.corner_library()} mos_tt", ".temp 27", *includes, body])
    ngspice.run(deck, folder, [], 120, name="members")
    result = run_post_script("members_post.py", folder, benches=BENCHES)
    return printed(result)


def test_schematic_against_its_copy_gives_no_error(tmp_path):
    figures = schematic_run(tmp_path)
    for figure, _, _ in MEMBERS.values():
        assert abs(figures[figure]) < 1e-6, figures


def drop_first(name, member):
    """Text change that leaves out the first device of one member's drain."""
    drains = {"nmos_array": {"MA": "DA", "MB": "DB"}, "pmos_array": {"MA": "DA", "MB": "DB"}}

    def change(cell, text):
        if cell != name:
            return text
        pattern = re.compile(rf"^XM\d+ {drains[name][member]} .*\n", re.MULTILINE)
        changed, count = pattern.subn("", text, count=1)
        assert count == 1
        return changed
    return change


@pytest.mark.parametrize("name, member, row", [("nmos_array", "MB", "nmos_array_mb"),
                                               ("pmos_array", "MA", "pmos_array_ma")])
def test_device_left_out_fails_its_row(tmp_path, name, member, row):
    figures = schematic_run(tmp_path, drop_first(name, member))
    figure = MEMBERS[row][0]
    assert figures[figure] < ROWS[row]["min"], figures
    others = [other for other in MEMBERS if other != row]
    assert all(abs(figures[MEMBERS[other][0]]) < 1e-6 for other in others), figures
