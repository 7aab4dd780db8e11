# ----------------------------------------------------------------------------
# test_primitive_drc.py    units and rings on the kit DRC deck
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from harlin.guard_ring import SPACE_NTAP_TO_PTAP, guard_ring
from harlin.unit_mos import unit_mos

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "primitive_drc"
DRC_TIMEOUT = 300          # seconds
MIN_CATEGORIES = 100       # a full deck run reports far more rule categories

NMOS_ROW = [(4.0, 10.0, 1, 1), (2.0, 1.0, 3, 1), (0.3, 0.45, 1, 1), (1.0, 0.5, 2, 3), (2.0, 1.0, 3, 1)]
PMOS_ROW = [(4.0, 10.0, 1, 1), (10.0, 0.5, 3, 1), (0.3, 0.4, 2, 2), (2.0, 0.4, 1, 1), (2.0, 0.4, 1, 1)]


# ----------------------------------------------------------------------------
# Layout and deck
# ----------------------------------------------------------------------------

def place(top, primitive, x, y):
    top.insert(kdb.DCellInstArray(primitive.cell.cell_index(), kdb.DTrans(x, y)))


def ringed_row(layout, top, device, kind, sizes, bottom, overlap=0.0):
    """Units abutted in a row inside a ring whose bbox starts at bottom."""
    units = [unit_mos(layout, device, w, l, ng=ng, series=series) for w, l, ng, series in sizes]
    width = round(sum(unit.bbox.width() for unit in units) - overlap * (len(units) - 1), 3)
    height = round(max(unit.bbox.height() for unit in units), 3)
    ring = guard_ring(layout, kind, width, height)
    y = round(bottom - ring.bbox.bottom, 3)
    place(top, ring, 0, y)
    x = 0.0
    for unit in units:
        place(top, unit, x, y)
        x += unit.bbox.width() - overlap
    return y + ring.bbox.top


def run_drc(gds, top, folder):
    deck = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    assert deck.is_file(), "kit DRC deck missing"
    command = [
        os.environ["PYTHON_EXE"], str(deck), f"--path={gds}", f"--topcell={top}",
        f"--run_dir={folder}", "--mp=1", "--no_density",
    ]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, capture_output=True, text=True,
                            timeout=DRC_TIMEOUT, env=environment)
    (folder / "drc.log").write_text(result.stdout + result.stderr)
    return read_report(folder / f"{Path(gds).stem}_{top}_full.lyrdb")


def read_report(path):
    """Violation count per rule of a DRC report; raises if it is unusable."""
    if not Path(path).is_file():
        raise RuntimeError(f"DRC report missing: {path}")
    database = rdb.ReportDatabase("drc")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise RuntimeError(f"DRC report unreadable: {path}") from error
    counts = {}
    for category in database.each_category():
        counts[category.name()] = category.num_items()
    if len(counts) < MIN_CATEGORIES:
        raise RuntimeError(f"DRC report holds only {len(counts)} rules: {path}")
    return {name: count for name, count in counts.items() if count}


def folder_for(label):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}-", dir=RUNS))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_units_and_rings_are_clean():
    folder = folder_for("clean")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("PRIMITIVES")
    ring_top = ringed_row(layout, top, "sg13_hv_nmos", "ptap", NMOS_ROW, 0.0)
    ringed_row(layout, top, "sg13_hv_pmos", "ntap", PMOS_ROW, ring_top + SPACE_NTAP_TO_PTAP)
    gds = folder / "primitives.gds"
    layout.write(str(gds))
    violations = run_drc(gds, "PRIMITIVES", folder)
    assert violations == {}, f"DRC violations: {violations}"


def test_overlapping_units_fail():
    folder = folder_for("overlap")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("OVERLAP")
    ringed_row(layout, top, "sg13_hv_nmos", "ptap", NMOS_ROW[:2], 0.0, overlap=0.1)
    gds = folder / "overlap.gds"
    layout.write(str(gds))
    violations = run_drc(gds, "OVERLAP", folder)
    assert "Gat.b" in violations, f"units drawn 0.1 um into each other gave {violations}"


def test_missing_report_raises(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        read_report(tmp_path / "absent.lyrdb")


def test_garbled_report_raises(tmp_path):
    path = tmp_path / "garbled.lyrdb"
    path.write_text("<report-database><categories><category>")
    with pytest.raises(RuntimeError):
        read_report(path)
