# ----------------------------------------------------------------------------
# nmos_post.py    current ratios of the NMOS group and member benches
# ----------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "cells" / "transconductor" / "benches"))

from mirror_post import read_point                                              # noqa: E402
from out_post import (PostError, entry, least_resistance, nominal, positive,  # noqa: E402
                      read_sweep, report, signoff_folder)

SWEEP_HEADER = ("v-sweep", "i(vout)")


@dataclass(frozen=True)
class Bench:
    """What one deck writes and the ratios taken from it."""
    name: str
    vectors: tuple
    legs: tuple          # (figure, current, reference current)
    swept: bool = False

    @property
    def point(self):
        return f"{self.name}_op.txt"

    @property
    def sweep(self):
        return f"{self.name}_out.txt"


# M17 is common to both sinks and cancels from the block's offset, so the
# difference of M16 and M15 is taken as well. MB1 loads IBIAS as in the
# block and its ratio is printed for reference. The members bench divides
# each member of a made-up array by the same member of its schematic copy.
BENCHES = {
    "sinks": Bench("sinks",
                   ("ibias_v", "s1_v", "s2_v", "vbpc_v", "ref_a", "m15_a", "m16_a", "mb1_a"),
                   (("m15", "m15_a", "ref_a"),
                    ("m16", "m16_a", "ref_a"),
                    ("m16_m15", "m16_a", "m15_a"),
                    ("mb1", "mb1_a", "ref_a"))),
    "s1": Bench("s1",
                ("d10_v", "s1_v", "ref_a", "m11_a"),
                (("m11", "m11_a", "ref_a"),)),
    "s2": Bench("s2",
                ("d13_v", "s2_v", "out_v", "vbnc_v", "n12_v", "ref_a", "m14_a", "m12_a"),
                (("m14", "m14_a", "ref_a"),
                 ("m12", "m12_a", "ref_a")),
                swept=True),
    "members": Bench("members",
                     ("n_ma_a", "n_mb_a", "n_ref_ma", "n_ref_mb", "p_ma_a", "p_mb_a", "p_ref_ma", "p_ref_mb"),
                     (("n_ma", "n_ma_a", "n_ref_ma"),
                      ("n_mb", "n_mb_a", "n_ref_mb"),
                      ("p_ma", "p_ma_a", "p_ref_ma"),
                      ("p_mb", "p_mb_a", "p_ref_mb"))),
}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ratios(point, legs):
    figures = {}
    for leg, current, reference in legs:
        ratio = positive(point[current], current) / positive(point[reference], reference)
        figures[f"{leg}_ratio"] = ratio
        figures[f"{leg}_error_pct"] = (ratio - 1) * 100
    return figures


def figures(bench, point, sweep=None, low=None, high=None):
    result = ratios(point, bench.legs)
    if bench.swept:
        result["n12_d13_mv"] = (point["n12_v"] - point["d13_v"]) * 1e3
        result["rout_mohm"] = least_resistance(*sweep, low, high) / 1e6
    return result


def main(name, environ=os.environ):
    bench = BENCHES[name]
    folder = signoff_folder(environ)
    point = read_point(folder / bench.point, bench.vectors)
    if not bench.swept:
        report(figures(bench, point))
        return
    sweep = read_sweep(folder / bench.sweep, SWEEP_HEADER)
    low, high = nominal()["out"]["range_v"]
    report(figures(bench, point, sweep, low, high))
