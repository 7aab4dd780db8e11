# ----------------------------------------------------------------------------
# hand.py    hand analysis of the transconductor from fitted laws
# ----------------------------------------------------------------------------
import functools
import importlib.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from harlin import params

HERE = Path(__file__).resolve().parent
SIZES = HERE / "sizes.spice"
TABLE = HERE / "beta_vt.toml"

CONDITIONS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 85)]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The fitted role of each device. The bias devices MB2 and MB4 work in
# triode and are sized by the sizing script from the mirror they bias.

ROLES = {
    "quad":         ["M1", "M2", "M3", "M4"],
    "nmos_mirror":  ["M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "MB1", "MB7"],
    "pmos_mirror":  ["M5", "M6", "M7", "M8", "M9", "MB2", "MB4"],
    "pmos_cascode": ["MC5", "MC6", "MC7", "MC8", "MC9", "MB3", "MB5"],
    "nmos_cascode": ["MC12", "MB6"],
}
ROLE_OF = {device: role for role, devices in ROLES.items() for device in devices}
DEVICES = list(ROLE_OF)

# Coherent paths of a threshold error into the offset. A device that scales
# both the source-node copy and the output copy of a current counts twice,
# M17 is common to both sinks and cancels, and cascodes and bias devices
# carry no error to first order.
PATHS = {
    "M5": 2, "M6": 2, "M8": 2, "M13": 2,
    "M7": 1, "M9": 1, "M10": 1, "M11": 1, "M12": 1, "M14": 1, "M15": 1, "M16": 1,
}

# Current of each mirror device, in units of (I_B, Ia) at V = 0
MIRROR_CURRENT = {
    "M15": (1, 0), "M16": (1, 0),
    "M5": (0, 1), "M6": (0, 1), "M7": (0, 1), "M8": (0, 1), "M9": (0, 1),
    "M10": (0, 1), "M11": (0, 1), "M12": (0, 1), "M13": (0, 1), "M14": (0, 1),
}

BAND = 0.05
HARMONICS = range(2, 10)
THD_POINTS = 256


class HandError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Size:
    width: float
    length: float
    series: int
    parallel: int

    @property
    def aspect(self):
        return self.width * self.parallel / (self.length * self.series)

    @property
    def area(self):
        return self.width * self.length * self.series * self.parallel

    @property
    def units(self):
        return self.series * self.parallel


def read_sizes(path=SIZES):
    values = params.read(path)
    found = params.device_sizes(values, where=str(path), required=DEVICES)
    return values, {device: Size(*found[device.lower()]) for device in DEVICES}


# ----------------------------------------------------------------------------
# Fitted laws
# ----------------------------------------------------------------------------

def load_fit_module():
    spec = importlib.util.spec_from_file_location("fit", HERE / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def invert(density_of, density, low, high):
    """Gate voltage between low and high at which a rising law gives density."""
    if density_of(high) < density:
        raise HandError(f"{density * 1e6:.3g} uA per square is beyond the refined law")
    for _ in range(60):
        middle = (low + high) / 2
        if density_of(middle) < density:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Law:
    """One fitted unit: the square law and the refined law, per square."""

    beta: float          # A/V^2 per square
    vt: float            # V
    coefficients: tuple  # sqrt(uA) as a polynomial in Vgs
    low: float           # fitted density range, A per square
    high: float
    vsb: float = 0.0

    # square law
    def overdrive(self, density):
        return math.sqrt(2 * density / self.beta)

    # refined law
    def _root(self, vgs):
        return sum(value * vgs ** power for power, value in enumerate(self.coefficients))

    def _rise(self, vgs):
        return sum(power * value * vgs ** (power - 1)
                   for power, value in enumerate(self.coefficients) if power)

    @functools.cached_property
    def span(self):
        """Gate voltages between which the refined law rises, around its fit.

        Below the lower end the law is taken as zero and above the upper end
        as flat, so that no extrapolation turns back.
        """
        step = 1e-3
        inside = [index * step for index in range(0, 4001)
                  if self.low <= self._root(index * step) ** 2 * 1e-6 <= self.high
                  and self._root(index * step) > 0 and self._rise(index * step) > 0]
        if not inside:
            raise HandError("the refined law does not cover its fitted range")
        bottom, top = inside[0], inside[-1]
        while bottom > 0 and self._root(bottom - step) > 0 and self._rise(bottom - step) > 0:
            bottom -= step
        while top < 4.0 and self._rise(top + step) > 0:
            top += step
        return bottom, top

    def density(self, vgs):
        bottom, top = self.span
        if vgs <= bottom:
            return 0.0
        return self._root(min(vgs, top)) ** 2 * 1e-6

    def slope(self, vgs):
        bottom, top = self.span
        if vgs <= bottom or vgs >= top:
            return 0.0
        return 2 * self._root(vgs) * self._rise(vgs) * 1e-6

    @functools.lru_cache(maxsize=4096)
    def vgs(self, density):
        if density <= 0:
            raise HandError("a current must be positive to give a gate voltage")
        return invert(self.density, density, *self.span)

    def gm_over_id(self, density):
        vgs = self.vgs(density)
        slope = self.slope(vgs)
        if slope <= 0:
            raise HandError(f"{density * 1e6:.3g} uA per square is past the refined law's top")
        return slope / self.density(vgs)

    def saturation(self, density):
        """Saturation voltage taken as 2 I/gm, which is the overdrive in strong
        inversion and about 2 n UT in weak inversion. Below the fitted range
        the value at its bottom is used."""
        return 2 / self.gm_over_id(max(density, self.low))


@dataclass(frozen=True)
class BodyLaw:
    """The quad's law at any source-bulk voltage, interpolated between fits."""

    fits: tuple      # (vsb, Law) pairs
    vsb: float

    @functools.cached_property
    def weights(self):
        points = [vsb for vsb, _ in self.fits]
        weights = []
        for index, here in enumerate(points):
            weight = 1.0
            for other_index, other in enumerate(points):
                if other_index != index:
                    weight *= (self.vsb - other) / (here - other)
            weights.append(weight)
        return weights

    def _mix(self, values):
        return sum(weight * value for weight, value in zip(self.weights, values))

    @property
    def beta(self):
        return self._mix(law.beta for _, law in self.fits)

    @property
    def vt(self):
        return self._mix(law.vt for _, law in self.fits)

    def overdrive(self, density):
        return math.sqrt(2 * density / self.beta)

    def density(self, vgs):
        return max(self._mix(law.density(vgs) for _, law in self.fits), 0.0)

    def slope(self, vgs):
        return max(self._mix(law.slope(vgs) for _, law in self.fits), 0.0)

    @functools.lru_cache(maxsize=4096)
    def vgs(self, density):
        if density <= 0:
            raise HandError("a current must be positive to give a gate voltage")
        return invert(self.density, density,
                      min(law.span[0] for _, law in self.fits),
                      max(law.span[1] for _, law in self.fits))


QUAD_FITS = ("quad_low", "quad", "quad_high")


def quad_law(laws, corner, temp, vsb):
    fits = tuple(sorted((laws[name, corner, temp].vsb, laws[name, corner, temp]) for name in QUAD_FITS))
    return BodyLaw(fits, round(vsb, 4))


def read_laws(path=TABLE):
    table = load_fit_module().read_table(path)
    laws = {}
    for (role, corner, temp), entry in table.items():
        low, high = entry["density_ua"]
        laws[role, corner, int(temp)] = Law(entry["beta_uav2"] * 1e-6, entry["vt_v"],
                                            tuple(entry["refined"]), low * 1e-6, high * 1e-6,
                                            entry["vsb_v"])
    for role in list(ROLES)[1:] + list(QUAD_FITS):
        for corner, temp in CONDITIONS:
            if (role, corner, temp) not in laws:
                raise HandError(f"{path}: no fit of {role} at {corner} {temp} C")
    return laws


# ----------------------------------------------------------------------------
# Mismatch parameters of the kit
# ----------------------------------------------------------------------------

MISMATCH = ("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")


def read_mismatch(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise HandError("PDK_ROOT is not set")
        path = Path(root, "ihp-sg13g2", *MISMATCH)
    path = Path(path)
    if not path.is_file():
        raise HandError(f"mismatch parameters missing: {path}")
    found = dict(re.findall(r"^\.param\s+(sg13g2_hv_\w+_mm)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    values = {}
    for kind in ("nmos", "pmos"):
        for quantity in ("delvto", "factuo"):
            name = f"sg13g2_hv_{kind}_{quantity}_mm"
            if name not in found:
                raise HandError(f"{path}: {name} missing")
            values[kind, quantity] = float(found[name])
    return values


def kind_of(device):
    return "pmos" if ROLE_OF[device].startswith("pmos") else "nmos"


def stack_weights(series):
    """Share of a saturated stack's threshold that each stage carries.

    Along a saturated square-law channel a local threshold error weighs as
    1/sqrt(1 - x/L), which is largest at the drain, so the stage next to the
    drain carries most of it. The sensitivity run gave 0.12, 0.13, 0.16,
    0.20 and 0.40 for the quad's five stages, against 0.11, 0.12, 0.14,
    0.19 and 0.45 from this weighting.
    """
    edges = [math.sqrt(1 - stage / series) for stage in range(series + 1)]
    return [edges[stage] - edges[stage + 1] for stage in range(series)]


def stack_factor(series):
    """Sigma of a stack of independent stages against that of one long channel."""
    return math.sqrt(series * sum(weight * weight for weight in stack_weights(series)))


def sigma_vt(mismatch, device, size):
    """Threshold sigma in V of a device of independent units."""
    return mismatch[kind_of(device), "delvto"] / math.sqrt(size.area) * stack_factor(size.series)


def sigma_beta(mismatch, device, size):
    return mismatch[kind_of(device), "factuo"] / math.sqrt(size.area) * stack_factor(size.series)


# ----------------------------------------------------------------------------
# Quad
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Quad:
    law: Law
    a1: float
    a3: float
    a4: float

    def vgs3(self, ib):
        return self.law.vgs(ib / self.a3)

    def vgs4(self, ib):
        return self.law.vgs(ib / self.a4)

    def output(self, ib, voltage):
        """I1 - I2 at differential input V, ideal mirrors."""
        i1 = self.a1 * self.law.density(self.vgs3(ib) + voltage)
        i2 = self.a1 * self.law.density(self.vgs4(ib) - voltage)
        return i1 - i2

    def gm(self, ib, voltage=0.0):
        return self.a1 * (self.law.slope(self.vgs3(ib) + voltage)
                          + self.law.slope(self.vgs4(ib) - voltage))

    def currents(self, ib, voltage):
        return (self.a1 * self.law.density(self.vgs3(ib) + voltage),
                self.a1 * self.law.density(self.vgs4(ib) - voltage))


@functools.lru_cache(maxsize=1024)
def window(quad, ib, band=BAND, step=1e-3, limit=2.0):
    """Span of V over which Gm stays within band of its value at V = 0."""
    reference = quad.gm(ib)
    if reference <= 0:
        raise HandError("Gm at V = 0 is not positive")

    def edge(direction):
        inner_v, inner_dev = 0.0, 0.0
        voltage = step
        while voltage <= limit:
            deviation = abs(quad.gm(ib, direction * voltage) / reference - 1)
            if deviation > band:
                fraction = (band - inner_dev) / (deviation - inner_dev)
                return inner_v + fraction * (voltage - inner_v)
            inner_v, inner_dev = voltage, deviation
            voltage += step
        raise HandError(f"Gm stays within the band up to {limit} V")

    return edge(+1) + edge(-1)


@functools.lru_cache(maxsize=1024)
def thd_db(quad, ib, peak, points=THD_POINTS):
    """THD of I1 - I2 for a sine of the given peak, harmonics 2 to 9."""
    samples = [quad.output(ib, peak * math.sin(2 * math.pi * index / points))
               for index in range(points)]

    def amplitude(harmonic):
        real = sum(value * math.cos(2 * math.pi * harmonic * index / points)
                   for index, value in enumerate(samples))
        imaginary = sum(value * math.sin(2 * math.pi * harmonic * index / points)
                        for index, value in enumerate(samples))
        return 2 * math.hypot(real, imaginary) / points

    fundamental = amplitude(1)
    if fundamental <= 0:
        raise HandError("no fundamental in the output current")
    distortion = math.sqrt(sum(amplitude(harmonic) ** 2 for harmonic in HARMONICS))
    return 20 * math.log10(max(distortion, 1e-30) / fundamental)


# ----------------------------------------------------------------------------
# Figures of one condition
# ----------------------------------------------------------------------------

@dataclass
class Figures:
    corner: str
    temp: int
    ib: float
    vx_paper: float
    gm_paper: float
    vgs3: float
    vx: float
    gm: float
    window: float
    window_paper: float
    cm_low: float
    cm_high: float
    cm_low_peak: float
    cm_high_peak: float
    cm_low_vx: float
    cm_high_vx: float
    thd_db: float
    offset_mv: float
    shares: dict
    idd: float
    vsd_mirror_min: float
    gm_fault: float
    thd_fault_db: float

    @property
    def cm_span(self):
        return self.cm_high - self.cm_low


def quad_of(laws, sizes, corner, temp, ib, vcm, fault=False):
    """The quad with its law taken at S1 = Vcm - Vgs3, found by iteration."""
    a3 = sizes["M3"].aspect * (2 if fault else 1)
    vsb = 1.0
    for _ in range(6):
        quad = Quad(quad_law(laws, corner, temp, vsb), sizes["M1"].aspect, a3, sizes["M4"].aspect)
        vsb = max(vcm - quad.vgs3(ib), 0.0)
    return quad


def quad_at(laws, sizes, corner, temp, vsb, fault=False):
    a3 = sizes["M3"].aspect * (2 if fault else 1)
    return Quad(quad_law(laws, corner, temp, max(vsb, 0.0)), sizes["M1"].aspect, a3, sizes["M4"].aspect)


def common_mode(laws, sizes, ib, vdd, corner, temp, peak):
    """Lowest and highest common mode that keep the quad's sinks and M1 saturated
    for every |V| up to peak (the paper's equations 4 and 5 for these mirrors).

    S1 = INN - Vgs3 with INN = Vcm - V/2, and the quad's law is taken at the
    source-bulk voltage of each bound. The inputs are never driven above VDD,
    which caps the upper bound.
    """
    nmos = laws["nmos_mirror", corner, temp]
    pmos = laws["pmos_mirror", corner, temp]
    lows, highs = [], []
    for voltage in (-peak, 0.0, peak):
        # lower bound, where a sink at S1 or S2 reaches its overdrive
        sinks = []
        for side in (+1, -1):
            vsb = 0.5
            for _ in range(6):
                quad = quad_at(laws, sizes, corner, temp, vsb)
                current = quad.currents(ib, side * voltage)[0]
                vsb = max(nmos.saturation(ib / sizes["M15"].aspect),
                          nmos.saturation(max(current, 1e-12) / sizes["M11"].aspect))
            sinks.append(vsb + quad.vgs3(ib) + side * voltage / 2)
        lows.append(max(sinks))

        # upper bound, where D1 = VDD - Vsg5 falls to INP - VT1
        drains = []
        for side in (+1, -1):
            vsb = 1.4
            for _ in range(6):
                quad = quad_at(laws, sizes, corner, temp, vsb)
                current = quad.currents(ib, side * voltage)[0]
                drain = vdd - pmos.vgs(max(current, 1e-12) / sizes["M5"].aspect)
                vcm = drain + quad.law.vt - side * voltage / 2
                vsb = vcm - side * voltage / 2 - quad.vgs3(ib)
            drains.append(vcm)
        highs.append(min(drains + [vdd]))
    return max(lows), min(highs)


def offset(laws, sizes, mismatch, quad, ib, corner, temp):
    """Offset sigma in V and each device's share of the variance in V^2."""
    vx = 4 * ib / quad.gm(ib)
    ia = quad.currents(ib, 0.0)[0]
    shares = {}
    for device in ("M1", "M2", "M3", "M4"):
        size = sizes[device]
        shares[device] = (0.5 * sigma_vt(mismatch, device, size)) ** 2 \
            + (vx / 4 * sigma_beta(mismatch, device, size)) ** 2
    for device, paths in PATHS.items():
        size = sizes[device]
        law = laws[ROLE_OF[device], corner, temp]
        units_ib, units_ia = MIRROR_CURRENT[device]
        current = units_ib * ib + units_ia * ia
        gm_over_id = law.gm_over_id(current / size.aspect)
        error = math.hypot(gm_over_id * sigma_vt(mismatch, device, size),
                           sigma_beta(mismatch, device, size))
        shares[device] = (paths * vx / 4 * error) ** 2
    return math.sqrt(sum(shares.values())), shares


def figures(laws, sizes, mismatch, ib, vdd, peak, vcm_dc, vcm, corner, temp):
    """Hand figures of one condition: Gm, Vx and window at the dc bench's
    common mode vcm_dc, the rest at the nominal common mode vcm."""
    quad = quad_of(laws, sizes, corner, temp, ib, vcm_dc)
    law = quad.law

    # paper, equations 2 and 3
    beta1 = law.beta * sizes["M1"].aspect
    beta3 = law.beta * sizes["M3"].aspect
    vx_paper = math.sqrt(2 * ib / beta3)
    gm_paper = 2 * beta1 * vx_paper

    # refined law
    vgs3 = quad.vgs3(ib)
    gm = quad.gm(ib)
    vx = 4 * ib / gm

    low, high = common_mode(laws, sizes, ib, vdd, corner, temp, 0.0)
    low_peak, high_peak = common_mode(laws, sizes, ib, vdd, corner, temp, peak)
    low_vx, high_vx = common_mode(laws, sizes, ib, vdd, corner, temp, vx_paper)

    nominal = quad_of(laws, sizes, corner, temp, ib, vcm)
    sigma, shares = offset(laws, sizes, load_mismatch(mismatch), nominal, ib, corner, temp)

    # supply: five mirror branches of Ia, M3 and M4, the reference and two bias branches
    ia = nominal.currents(ib, 0.0)[0]
    idd = 5 * ia + 5 * ib

    # the mirror's source-drain room needed at 2.5 Ia
    pmos = laws["pmos_mirror", corner, temp]
    vsd_min = pmos.saturation(2.5 * ia / sizes["M5"].aspect)

    fault = quad_of(laws, sizes, corner, temp, ib, vcm_dc, fault=True)
    fault_nominal = quad_of(laws, sizes, corner, temp, ib, vcm, fault=True)
    return Figures(corner, temp, ib, vx_paper, gm_paper, vgs3, vx, gm,
                   window(quad, ib), 2 * vx_paper, low, high, low_peak, high_peak,
                   low_vx, high_vx, thd_db(nominal, ib, peak), sigma, shares, idd, vsd_min,
                   fault.gm(ib), thd_db(fault_nominal, ib, peak))


def load_mismatch(mismatch):
    return read_mismatch() if mismatch is None else mismatch
