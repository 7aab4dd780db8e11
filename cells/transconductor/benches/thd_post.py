# ----------------------------------------------------------------------------
# thd_post.py    harmonics of the output current from the thd run
# ----------------------------------------------------------------------------
import cmath
import math
import os

from out_post import PostError, entry, nominal, read_sweep, report, signoff_folder

WAVE   = "thd.txt"
HEADER = ("time", "vout#branch")
HARMONICS = range(2, 10)
GRID_TOLERANCE = 1e-6
SETTLED = 1e-4
FLOOR = 1e-12


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def periods_of(time, freq):
    """Samples of each whole period on a uniform grid, the repeated end point dropped."""
    step = time[1] - time[0]
    if any(abs((later - earlier) / step - 1) > GRID_TOLERANCE
           for earlier, later in zip(time, time[1:])):
        raise PostError("the time points are not on a uniform grid")
    count = (time[-1] - time[0]) * freq
    if count < 0.5 or abs(count - round(count)) > GRID_TOLERANCE * len(time):
        raise PostError(f"the wave spans {count:.6g} periods, not a whole number")
    count = round(count)
    samples = len(time) - 1
    if samples % count:
        raise PostError(f"{samples} samples do not split into {count} equal periods")
    points = samples // count
    return count, points


def amplitude(values, cycles):
    """Peak amplitude of the component that turns `cycles` times over values."""
    total = sum(value * cmath.exp(-2j * math.pi * cycles * index / len(values))
                for index, value in enumerate(values))
    return 2 * abs(total) / len(values)


def spectrum(time, current, freq):
    """Peak amplitude of the fundamental and of harmonics 2 to 9.

    The last two periods must repeat within SETTLED of the fundamental, or
    else the operating point was still moving and the lines are not the
    distortion's.
    """
    count, points = periods_of(time, freq)
    if points <= 2 * max(HARMONICS):
        raise PostError(f"{points} points per period cannot hold harmonic {max(HARMONICS)}")
    if count < 2:
        raise PostError("one period cannot show that the wave has settled")
    values = current[:-1]
    lines = {harmonic: amplitude(values, harmonic * count)
             for harmonic in range(1, max(HARMONICS) + 1)}
    swing = (max(values) - min(values)) / 2
    if lines[1] < FLOOR or lines[1] < swing / 2:
        raise PostError(f"the output current has no fundamental ({lines[1]:.3g} A "
                        f"in a swing of {swing:.3g} A)")
    drift = max(abs(later - earlier)
                for earlier, later in zip(values[-2 * points:-points], values[-points:]))
    if drift > SETTLED * lines[1]:
        raise PostError(f"the last two periods differ by {drift / lines[1]:.2g} of the "
                        f"fundamental, more than {SETTLED:g}, so the wave has not settled")
    return lines


def figures(time, current, freq):
    lines = spectrum(time, current, freq)
    fundamental = lines[1]
    distortion = math.sqrt(sum(lines[harmonic] ** 2 for harmonic in HARMONICS))

    def decibels(value):
        return 20 * math.log10(max(value, 1e-30 * fundamental) / fundamental)

    return {
        "thd_db": decibels(distortion),
        "hd2_db": decibels(lines[2]),
        "hd3_db": decibels(lines[3]),
        "fund_ua": fundamental * 1e6,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(environ=os.environ):
    folder = signoff_folder(environ)
    freq = nominal()["stimulus"]["freq_hz"]
    time, current = read_sweep(folder / WAVE, HEADER)
    report(figures(time, current, freq))


if __name__ == "__main__":
    entry("thd_post", main)
