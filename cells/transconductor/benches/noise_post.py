# ----------------------------------------------------------------------------
# noise_post.py    input-referred noise and 1/f corner
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

from out_post import PostError, entry, nominal, read_rows, report, signoff_folder

SPECTRUM = "noise.txt"
GRID_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency, input-referred density and output density of the noise run.

    A density that is zero anywhere fails, because OUT held with no sense
    source reads exactly zero, and so does a negative one, which ngspice
    never writes.
    """
    rows = read_rows(path, 3, ("frequency", "inoise_spectrum", "onoise_spectrum"))
    if len(rows) < 3:
        raise PostError(f"{Path(path).name}: fewer than three frequencies")
    freq = [row[0] for row in rows]
    inoise = [row[1] for row in rows]
    onoise = [row[2] for row in rows]
    if freq[0] <= 0 or any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise PostError(f"{Path(path).name}: frequencies are not positive and rising")
    for name, values in (("input-referred", inoise), ("output", onoise)):
        for hz, value in zip(freq, values):
            if value == 0:
                raise PostError(f"the {name} noise is 0 at {hz:g} Hz, so the "
                                "output current was not sensed")
            if value < 0:
                raise PostError(f"the {name} noise is {value:g} at {hz:g} Hz, "
                                "and a noise density cannot be negative")
    return freq, inoise, onoise


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def point(freq, hz):
    """Index of the sweep point at hz."""
    for index, here in enumerate(freq):
        if abs(here / hz - 1) <= GRID_TOLERANCE:
            return index
    raise PostError(f"the sweep has no point at {hz:g} Hz")


def corner(freq, density, ratio):
    """1/f corner and white floor of an input-referred density.

    The floor is the least power density of the sweep. The corner is the
    highest frequency below the floor's at which the power density has risen
    to ratio times the floor, interpolated on log scales between points.
    """
    power = [value * value for value in density]
    lowest = min(range(len(power)), key=power.__getitem__)
    floor = power[lowest]
    if lowest == 0:
        raise PostError(f"the noise is least at the first point ({freq[0]:g} Hz), "
                        "so the sweep shows no 1/f region")
    target = ratio * floor
    for index in range(lowest - 1, -1, -1):
        if power[index] >= target:
            upper = index + 1
            fraction = math.log(power[index] / target) / math.log(power[index] / power[upper])
            return math.exp(math.log(freq[index])
                            + fraction * (math.log(freq[upper]) - math.log(freq[index]))), floor
    raise PostError(f"the noise stays below {ratio:g} times its floor down to {freq[0]:g} Hz, "
                    "so no 1/f corner lies in the sweep")


def figures(freq, inoise, onoise, at_hz, ratio):
    index = point(freq, at_hz)
    fc, floor = corner(freq, inoise, ratio)
    return {
        "vn_nv_rthz":    inoise[index] * 1e9,
        "floor_nv_rthz": math.sqrt(floor) * 1e9,
        "fc_hz":         fc,
        "gain_uav":      onoise[index] / inoise[index] * 1e6,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(environ=os.environ):
    folder = signoff_folder(environ)
    conditions = nominal()["noise"]
    freq, inoise, onoise = read_spectrum(folder / SPECTRUM)
    report(figures(freq, inoise, onoise, conditions["at_hz"], conditions["corner_ratio"]))


if __name__ == "__main__":
    entry("noise_post", main)
