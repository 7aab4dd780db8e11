# ----------------------------------------------------------------------------
# dc_post.py    linear window and Vx from the dc sweep
# ----------------------------------------------------------------------------
import os
from pathlib import Path

from out_post import PostError, entry, nominal, positive, read_sweep, report, signoff_folder

SWEEP  = "dc_full.txt"
HEADER = ("v-sweep", "i(vout)")
BIAS   = "dc_bias.txt"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def incremental_gm(sweep, current):
    """Central-difference Gm at each inner point, as (V, Gm) pairs."""
    return [(sweep[index],
             (current[index + 1] - current[index - 1]) / (sweep[index + 1] - sweep[index - 1]))
            for index in range(1, len(sweep) - 1)]


def gm_at_zero(sweep, current):
    pairs = incremental_gm(sweep, current)
    voltage, gm = min(pairs, key=lambda pair: abs(pair[0]))
    step = sweep[1] - sweep[0]
    if abs(voltage) > 1e-3 * step:
        raise PostError("the sweep has no point at V = 0")
    if gm <= 0:
        raise PostError(f"Gm at V = 0 is not positive ({gm:.3g} S)")
    return gm


def window(sweep, current, band):
    """Span of V around 0 over which Gm stays within band of its value at 0.

    Each edge is interpolated between the last point inside and the first
    outside. A side that stays inside the band up to the end of the sweep has
    no edge, and the window is then not measured.
    """
    reference = gm_at_zero(sweep, current)
    pairs = incremental_gm(sweep, current)

    def edge(direction):
        outward = sorted((pair for pair in pairs if pair[0] * direction > 0),
                         key=lambda pair: abs(pair[0]))
        inner_v, inner_dev = 0.0, 0.0
        for voltage, gm in outward:
            deviation = abs(gm / reference - 1)
            if deviation > band:
                fraction = (band - inner_dev) / (deviation - inner_dev)
                return inner_v + fraction * (voltage - inner_v)
            inner_v, inner_dev = voltage, deviation
        side = "positive" if direction > 0 else "negative"
        raise PostError(f"Gm stays within {band:.0%} of its value at V = 0 up to the "
                        f"{side} end of the sweep ({inner_v:g} V), so the window does not close")

    return edge(+1) - edge(-1)


def figures(sweep, current, ib, band):
    # Vx follows from Gm = 2 beta Vx and Vx^2 = 2 I_B / beta (beta1 = beta3).
    gm = gm_at_zero(sweep, current)
    return {
        "window_v": window(sweep, current, band),
        "vx_v":     4 * ib / gm,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def read_bias(path):
    """I_B as the deck applied it, from its one line applied_ib = value."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][:2] != ["applied_ib", "="]:
        raise PostError(f"{path.name}: expected one line applied_ib = value")
    return positive(lines[0][2], f"{path.name}: applied_ib")


def main(environ=os.environ):
    folder = signoff_folder(environ)
    ib = read_bias(folder / BIAS)
    band = nominal()["dc"]["band"]
    sweep, current = read_sweep(folder / SWEEP, HEADER)
    report(figures(sweep, current, ib, band))


if __name__ == "__main__":
    entry("dc_post", main)
