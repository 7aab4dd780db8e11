# ----------------------------------------------------------------------------
# mirror_post.py    copy ratios and leg resistance of the PMOS mirror
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "cells" / "transconductor" / "benches"))

from out_post import (PostError, entry, least_resistance, nominal, positive,  # noqa: E402
                      read_rows, read_sweep, report, signoff_folder)

POINT        = "mirror_op.txt"
SWEEP        = "mirror_out.txt"
VECTORS      = ("d1_v", "d2_v", "d10_v", "d13_v", "out_v", "ref1_a", "ref2_a", "m7_a", "m8_a", "m9_a")
SWEEP_HEADER = ("v-sweep", "i(vout)")

# leg, its current and its reference's
LEGS = (("m7", "m7_a", "ref1_a"),
        ("m9", "m9_a", "ref1_a"),
        ("m8", "m8_a", "ref2_a"))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_point(path, vectors=VECTORS):
    """Vectors of the operating point by name.

    wrdata puts the plot's scale, a node that changes with the netlist, in
    front of the named vectors, so its column is checked for a name only.
    """
    vectors = tuple(vectors)
    rows = read_rows(path, len(vectors) + 1)
    header = Path(path).read_text().split("\n", 1)[0].split()
    if tuple(header[1:]) != vectors:
        raise PostError(f"{Path(path).name}: header {' '.join(header[1:])} is not {' '.join(vectors)}")
    if len(rows) != 1:
        raise PostError(f"{Path(path).name}: {len(rows)} rows, expected one operating point")
    return dict(zip(vectors, rows[0][1:]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ratios(point):
    figures = {}
    for leg, current, reference in LEGS:
        ratio = positive(point[current], f"{leg} current") / positive(point[reference], f"{reference}")
        figures[f"{leg}_ratio"] = ratio
        figures[f"{leg}_error_pct"] = (ratio - 1) * 100
    return figures


def figures(point, sweep, low, high):
    result = ratios(point)
    result["rout_mohm"] = least_resistance(*sweep, low, high) / 1e6
    return result


def main(environ=os.environ):
    folder = signoff_folder(environ)
    point = read_point(folder / POINT)
    sweep = read_sweep(folder / SWEEP, SWEEP_HEADER)
    low, high = nominal()["out"]["range_v"]
    report(figures(point, sweep, low, high))


if __name__ == "__main__":
    entry("mirror_post", main)
