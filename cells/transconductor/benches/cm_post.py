# ----------------------------------------------------------------------------
# cm_post.py    common-mode span of flat Gm from the cm sweep
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

from out_post import PostError, entry, nominal, positive, read_rows, report, signoff_folder

TABLE = "cm.txt"
HEADER = ("v-sweep", "v(cm)", "i(vout)")
GRID_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of V, common mode and output current from the nested sweep."""
    rows = read_rows(path, 3, HEADER)
    if not rows:
        raise PostError(f"{Path(path).name}: empty")
    return rows


def gm_curve(rows):
    """Gm at each common mode from the three V points of each inner sweep."""
    if len(rows) % 3:
        raise PostError(f"{len(rows)} rows do not split into sweeps of three V points")
    common, gm = [], []
    for start in range(0, len(rows), 3):
        (v0, cm0, i0), (v1, cm1, _), (v2, cm2, i2) = rows[start:start + 3]
        if not (cm0 == cm1 == cm2):
            raise PostError(f"the common mode changes inside the sweep at {cm0:g} V")
        if not v0 < 0 == v1 < v2 or not math.isclose(-v0, v2, rel_tol=1e-6):
            raise PostError(f"the V points at {cm0:g} V are not -d, 0 and +d")
        common.append(cm0)
        gm.append((i2 - i0) / (v2 - v0))
    if len(common) < 3:
        raise PostError("fewer than three common modes")
    step = common[1] - common[0]
    if step <= 0 or any(abs((later - earlier) / step - 1) > GRID_TOLERANCE
                        for earlier, later in zip(common, common[1:])):
        raise PostError("the common modes are not on a rising uniform grid")
    return common, gm


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def span(common, gm, band):
    """Longest interval of common mode over which Gm stays within band of its
    value at the interval's middle, as (low, high, Gm at the middle).

    The ends lie on the sweep's points. The middle of an odd count of steps
    falls between two points and takes their mean. Of intervals of equal
    length the lowest is kept.
    """
    best = None
    count = len(common)
    for first in range(count):
        least = greatest = gm[first]
        for last in range(first + 1, count):
            least = min(least, gm[last])
            greatest = max(greatest, gm[last])
            middle = (gm[(first + last) // 2] + gm[(first + last + 1) // 2]) / 2
            if middle <= 0 or least < middle * (1 - band) or greatest > middle * (1 + band):
                continue
            if best is None or last - first > best[1] - best[0]:
                best = (first, last, middle)
    if best is None:
        raise PostError(f"Gm stays within {band:.0%} of a positive middle value over no "
                        "two neighbouring common modes, so no window forms")
    first, last, middle = best
    return common[first], common[last], middle


def figures(common, gm, band, vdd):
    if not math.isclose(common[-1], vdd, abs_tol=1e-6):
        raise PostError(f"the sweep ends at {common[-1]:g} V, not at the supply {vdd:g} V")
    low, high, middle = span(common, gm, band)
    return {
        "span_v":     high - low,
        "low_v":      low,
        "high_v":     high,
        "gm_mid_uav": middle * 1e6,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def supply(environ):
    """The run's VDD, which sets the sweep's last point."""
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set")
    return positive(text, "SIGNOFF_VDD")


def main(environ=os.environ):
    folder = signoff_folder(environ)
    vdd = supply(environ)
    common, gm = gm_curve(read_table(folder / TABLE))
    report(figures(common, gm, nominal()["cm"]["band"], vdd))


if __name__ == "__main__":
    entry("cm_post", main)
