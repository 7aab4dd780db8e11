# ----------------------------------------------------------------------------
# noise_hand.py    input-referred noise from each device's own noise
# ----------------------------------------------------------------------------
import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE, HERE / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import hand  # noqa: E402
import noise_post  # noqa: E402
import schematic  # noqa: E402
import sizing  # noqa: E402
from harlin import ngspice  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "nominal.toml"
RUNS = ROOT / "build" / "noise_hand"
SPECTRUM = "device.txt"
GUARD_S = 120
WORKERS = 2

# ----------------------------------------------------------------------------
# Paths to the output
# ----------------------------------------------------------------------------
# A noise current in a device's drain reaches OUT with the gain below, taken
# at V = 0 where gm1 = gm3. M3 carries exactly the sink current at S1, so a
# noise current of M15, M11 or M3 moves S1 until I1 changes by the same
# amount, and M1's own noise passes to I1 unchanged. A mirror input device
# takes its noise out of every copy, so M5, M6, M8 and M13, which feed both a
# source-node copy and an output copy, carry a gain of 2. M17 feeds both sinks
# and cancels, and the cascodes and bias devices add nothing to first order.
# These are the offset's coherent paths with the quad at a gain of 1.

GAINS = {"M1": 1, "M2": 1, "M3": 1, "M4": 1, **hand.PATHS}


class NoiseHandError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bias of each device
# ----------------------------------------------------------------------------

def device_current(device, ib, ia):
    if device in ("M1", "M2"):
        return ia
    if device in ("M3", "M4"):
        return ib
    units_ib, units_ia = hand.MIRROR_CURRENT[device]
    return units_ib * ib + units_ia * ia


def nominal(path=NOMINAL):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def terminals(laws, sizes, values, vdd, corner, temp):
    """Source and drain voltage of each device at V = 0, None for a drain on
    its own gate.

    The quad's sources sit at S1 and S2, one Vgs3 below the common mode. The
    PMOS mirror drains sit one bias drop of the low-voltage cascode below
    VDD, D1 one Vsg5 below VDD, and the sinks and copies at S1 and S2. M12
    sits at Vgs13 under its cascode, as a diode does.
    """
    ib, vcm = values["ib"], values["vcm"]
    quad = hand.quad_of(laws, sizes, corner, temp, ib, vcm)
    ia = quad.currents(ib, 0.0)[0]
    node = {"S1": vcm - quad.vgs3(ib), "S2": vcm - quad.vgs4(ib)}
    pmos = laws["pmos_mirror", corner, temp]
    d1 = vdd - pmos.vgs(ia / sizes["M5"].aspect)
    mirror = vdd - sizing.bias_drop(laws, sizes, ib, corner, temp)
    result = {
        "M1": (node["S1"], d1), "M2": (node["S2"], d1),
        "M3": (node["S1"], vdd), "M4": (node["S2"], vdd),
        "M11": (0.0, node["S1"]), "M15": (0.0, node["S1"]),
        "M14": (0.0, node["S2"]), "M16": (0.0, node["S2"]),
        "M10": (0.0, None), "M12": (0.0, None), "M13": (0.0, None),
    }
    for device in ("M5", "M6", "M7", "M8", "M9"):
        result[device] = (vdd, mirror)
    return result


# ----------------------------------------------------------------------------
# One device alone
# ----------------------------------------------------------------------------
# The device is drawn unit by unit as in the schematic. A diode-connected copy
# fed by the device's current sets the gate. The gate, and a drain that sits
# on its gate, reach the device through 1 GH with 1 F to ground, which is a
# short at DC and grounds the node for every frequency of the sweep, so only
# the device's own drain current noise reaches the sense source.

def device_units(device):
    """Type, drain, gate and source nets, and the units of one device."""
    units = iter(schematic.units())
    for name, kind, drain, gate, source, *_, series, parallel in schematic.devices():
        group = [next(units) for _ in range(series * parallel)]
        if name == device:
            return kind, (drain, gate, source), group
    raise NoiseHandError(f"the schematic has no device {device}")


def device_deck(device, current, source_v, drain_v, vdd, corner, temp, grid):
    kind, (drain, gate, source), rows = device_units(device)

    def copy(prefix, new_drain, new_gate):
        nets = {source: "SRC", drain: new_drain}
        lines = []
        for instance, model, unit_drain, _, unit_source, _, width, length in rows:
            ends = [nets.get(net, f"{prefix}_{net}") for net in (unit_drain, unit_source)]
            bulk = "VDD" if kind == "p" else "0"
            lines.append(f"x{prefix}_{instance} {ends[0]} {new_gate} {ends[1]} {bulk} {model} "
                         f"w={width:g}u l={length:g}u ng=1 m=1")
        return lines

    feed = f"iref REF 0 {current:.6e}" if kind == "p" else f"iref VDD REF {current:.6e}"
    points = grid["points_per_decade"]
    return "\n".join([
        f"noise of {device} alone at {corner} {temp} C",
        f".lib {ngspice.corner_library()} mos_{corner}",
        f".temp {temp}",
        "",
        f"vdd    VDD   0     {vdd:g}",
        f"vsrc   SRC   0     {source_v:g}",
        feed,
        *copy("ref", "REF", "REF"),
        "",
        "lgate  REF   GATE  1e9",
        "cgate  GATE  AC    1",
        "vac    AC    0     dc 0 ac 1",
        *(["lhold  REF   HELD  1e9", "chold  HELD  0     1"] if drain_v is None
          else [f"vhold  HELD  0     {drain_v:g}"]),
        "vsense DRAIN HELD  0",
        "hsense SENSE 0     vsense 1",
        *copy("dut", "DRAIN", "GATE"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(SENSE) vac dec {points:g} {grid['start_hz']:g} {grid['stop_hz']:g}",
        "setplot noise1",
        f"wrdata {SPECTRUM} onoise_spectrum",
        "let points = length(frequency)",
        "print points",
        ".endc",
        ".end",
    ]) + "\n"


def read_device_spectrum(path):
    rows = noise_post.read_rows(path, 2, ("frequency", "onoise_spectrum"))
    if len(rows) < 3:
        raise NoiseHandError(f"{Path(path).name}: fewer than three frequencies")
    freq = [row[0] for row in rows]
    density = [row[1] for row in rows]
    if any(value <= 0 for value in density):
        raise NoiseHandError(f"{Path(path).name}: a noise density is zero or negative")
    return freq, density


def device_spectrum(device, current, source_v, drain_v, vdd, corner, temp, grid, folder):
    deck = device_deck(device, current, source_v, drain_v, vdd, corner, temp, grid)
    folder = Path(folder)
    ngspice.run(deck, folder, ["points"], GUARD_S, name=device.lower())
    return read_device_spectrum(folder / SPECTRUM)


# ----------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------

def condition(corner, temp, folder=RUNS, grid=None):
    """Hand noise of one condition at V = 0 and the nominal common mode.

    Returns the frequencies, the input-referred density and each device's
    share of the output noise power at the grid's reading frequency.
    """
    conditions = nominal()
    grid = grid or conditions["noise"]
    vdd = conditions["bias"]["vdd_v"]
    laws = hand.read_laws()
    values, sizes = hand.read_sizes()
    ib, vcm = values["ib"], values["vcm"]
    quad = hand.quad_of(laws, sizes, corner, temp, ib, vcm)
    ia = quad.currents(ib, 0.0)[0]
    gm = quad.gm(ib)
    bias = terminals(laws, sizes, values, vdd, corner, temp)

    def one(device):
        return device_spectrum(device, device_current(device, ib, ia), *bias[device], vdd, corner,
                               temp, grid, Path(folder) / f"{corner}_{temp}" / device.lower())

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        spectra = dict(zip(GAINS, pool.map(one, GAINS)))

    freq = spectra["M1"][0]
    for device, (other, _) in spectra.items():
        if len(other) != len(freq) or any(abs(a / b - 1) > 1e-6 for a, b in zip(other, freq)):
            raise NoiseHandError(f"{device}: frequencies differ from those of M1")
    power = [sum(GAINS[device] ** 2 * spectra[device][1][index] ** 2 for device in GAINS)
             for index in range(len(freq))]
    density = [math.sqrt(value) / gm for value in power]

    at = noise_post.point(freq, grid["at_hz"])
    shares = {device: GAINS[device] ** 2 * spectra[device][1][at] ** 2 / power[at]
              for device in GAINS}
    return freq, density, shares, gm


def figures(corner, temp, folder=RUNS, grid=None):
    grid = grid or nominal()["noise"]
    freq, density, shares, gm = condition(corner, temp, folder, grid)
    fc, floor = noise_post.corner(freq, density, grid["corner_ratio"])
    return {
        "vn_nv_rthz":    density[noise_post.point(freq, grid["at_hz"])] * 1e9,
        "floor_nv_rthz": math.sqrt(floor) * 1e9,
        "fc_hz":         fc,
        "gm_uav":        gm * 1e6,
    }, shares


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="hand noise of the transconductor")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", action="append", type=int, choices=[-40, 27, 85])
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    temps = args.temp or [-40, 27, 85]

    print(f"{'condition':<12} {'vn nV/rtHz':>11} {'floor':>8} {'fc Hz':>8}  largest shares at 10 kHz")
    for corner in corners:
        for temp in temps:
            try:
                values, shares = figures(corner, temp)
            except (NoiseHandError, hand.HandError, ngspice.SimulationError,
                    noise_post.PostError) as error:
                sys.exit(f"noise_hand: {corner} {temp} C: {error}")
            largest = sorted(shares.items(), key=lambda item: -item[1])[:4]
            text = ", ".join(f"{device} {share:.0%}" for device, share in largest)
            print(f"{corner + ' ' + str(temp) + ' C':<12} {values['vn_nv_rthz']:>11.1f} "
                  f"{values['floor_nv_rthz']:>8.1f} {values['fc_hz']:>8.0f}  {text}")


if __name__ == "__main__":
    main()
