import math
import random
import statistics
from dataclasses import dataclass

from sumtra.measure import interpolate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
TEMPS = list(range(-40, 126, 15))


def curve_at(temps, values, temp):
    """A curve against temperature read at temp; a one-point curve holds at its own temperature only."""
    if len(temps) == 1:
        if abs(temp - temps[0]) > 1e-9:
            raise ValueError(f"a curve at {temps[0]} C alone read at {temp} C")
        return values[0]
    return interpolate(temps, values, temp)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


def solve(function, low, high, tolerance=1e-15):
    """Root of a function that changes sign between low and high, by bisection."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise ValueError(f"no sign change between {low:g} and {high:g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


def fit_quadratic(xs, ys):
    """Least-squares a0 + a1 x + a2 x^2, by the normal equations."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError("a quadratic needs three points or more")
    sums = [sum(x ** power for x in xs) for power in range(5)]
    moments = [sum(y * x ** power for x, y in zip(xs, ys)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] + [moments[row]] for row in range(3)]
    for pivot in range(3):
        for row in range(pivot + 1, 3):
            factor = matrix[row][pivot] / matrix[pivot][pivot]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    coefficients = [0.0] * 3
    for row in (2, 1, 0):
        known = sum(matrix[row][column] * coefficients[column] for column in range(row + 1, 3))
        coefficients[row] = (matrix[row][3] - known) / matrix[row][row]
    return coefficients


# DESIGN
@dataclass(frozen=True)
class Design:
    q1_units: int = 160
    q2_units: int = 160
    q1_nx: int = 1
    q2_nx: int = 8
    unit: tuple = ("1u", "10.4u")        # R1 and the lower R4 units
    segment: tuple = ("4u", "1.41u")     # trim step
    r4_units: int = 15
    below: int = 22                      # segments between the units and tap 0
    taps: int = 31
    above: int = 14                      # segments between tap 31 and T
    r1_units: int = 2
    buffer_units: tuple = (3, 20)        # RF and RG
    code: int = 16

    @property
    def r4_segments(self):
        return self.below + self.taps + self.above

    @property
    def buffer_gain(self):
        return 1 + self.buffer_units[0] / self.buffer_units[1]


# PARAMETERS
@dataclass
class Resistor:
    r27: float
    tc1: float
    tc2: float

    @classmethod
    def fit(cls, temps, values):
        if len(temps) == 1:
            return cls(values[0], 0.0, 0.0)
        a0, a1, a2 = fit_quadratic([temp - 27.0 for temp in temps], values)
        return cls(a0, a1 / a0, a2 / a0)

    def at(self, temp):
        delta = temp - 27.0
        return self.r27 * (1 + self.tc1 * delta + self.tc2 * delta * delta)


@dataclass
class Array:
    """An npn array from one unit's bench curves: Vbe at a unit emitter current, the
    slope of Vbe against ln(Ie), beta and the collector-substrate leakage."""
    units: int
    temps: list
    current: list
    vbe_ref: list
    slope: list
    beta_ref: list
    leak_ref: list

    @classmethod
    def from_bench(cls, units, temps, ref, high):
        """ref and high hold a unit's ie, ic, leak and vbe at two currents."""
        slope = [(vbe_high - vbe) / math.log(ie_high / ie)
                 for vbe, vbe_high, ie, ie_high in zip(ref["vbe"], high["vbe"], ref["ie"], high["ie"])]
        base = [ie + leak - ic for ie, ic, leak in zip(ref["ie"], ref["ic"], ref["leak"])]
        beta = [(ie - ib) / ib for ie, ib in zip(ref["ie"], base)]
        return cls(units, list(temps), list(ref["ie"]), list(ref["vbe"]), slope, beta, list(ref["leak"]))

    def vbe(self, emitter_current, temp):
        unit = emitter_current / self.units
        if unit <= 0:
            raise ValueError(f"emitter current {emitter_current:g} A at {temp} C")
        reference = curve_at(self.temps, self.current, temp)
        return (curve_at(self.temps, self.vbe_ref, temp)
                + curve_at(self.temps, self.slope, temp) * math.log(unit / reference))

    def beta(self, temp):
        return curve_at(self.temps, self.beta_ref, temp)

    def leak(self, temp):
        """The leakage rises about tenfold every 20 C when hot, so it is interpolated
        on a log scale where the bench points allow."""
        if all(value > 0 for value in self.leak_ref):
            return self.units * math.exp(curve_at(self.temps, [math.log(value) for value in self.leak_ref], temp))
        return self.units * curve_at(self.temps, self.leak_ref, temp)


@dataclass
class Parameters:
    design: Design
    q1: Array
    q2: Array
    unit: Resistor
    segment: Resistor
    temps: list
    erramp_vos: list
    buffer_ratio: list

    @classmethod
    def from_benches(cls, design, temps, devices, erramp_vos, buffer_ratio):
        """devices holds the device bench's curves by label, as benches/model.py names them."""
        for label, values in devices.items():
            if len(values) != len(temps):
                raise ValueError(f"{label}: {len(values)} values against {len(temps)} temperatures")
            for value in values:
                if not math.isfinite(value):
                    raise ValueError(f"{label}: non-finite value {value}")

        def unit(side, name):
            return {key: devices[f"q{side}_{name}_{key}"] for key in ("ie", "ic", "leak", "vbe")}

        q1 = Array.from_bench(design.q1_units, temps, unit(1, "ref"), unit(1, "high"))
        q2 = Array.from_bench(design.q2_units, temps, unit(2, "ref"), unit(2, "high"))
        if len(erramp_vos) != len(temps) or len(buffer_ratio) != len(temps):
            raise ValueError("amplifier curves and temperatures differ in length")
        return cls(design, q1, q2, Resistor.fit(temps, devices["unit_r"]), Resistor.fit(temps, devices["segment_r"]),
                   list(temps), list(erramp_vos), list(buffer_ratio))


# CORE
@dataclass
class Point:
    i1: float        # R4A, into A
    i2: float        # R4B, into B
    ie1: float
    ie2: float
    va: float
    vtap: float
    r4: float


def core(p, temp, vos=None, code=None, dvbe=0.0, r4_ratio=0.0, rx_ratio=0.0):
    """Operating point of the core. The loop holds VB - VA at the amplifier's
    offset, so I1 R4A - I2 R4B = Vos, and R1 carries Q2's emitter current,
    Vbe1 - Vbe2 = Ie2 R1. A carries Q1, both base currents and Q1's substrate
    leakage; B carries Q2's collector and its substrate leakage.

    dvbe adds to the pair's delta-Vbe, r4_ratio to R4B / R4A - 1 and rx_ratio
    to Rx / R1, as a mismatch sample would."""
    design = p.design
    vos = curve_at(p.temps, p.erramp_vos, temp) if vos is None else vos
    code = design.code if code is None else code
    unit, segment = p.unit.at(temp), p.segment.at(temp)
    r4 = design.r4_units * unit + design.r4_segments * segment
    r4b = r4 * (1 + r4_ratio)
    r1 = design.r1_units * unit
    rx = (design.r4_units * unit + (design.below + code) * segment) * (1 + rx_ratio)
    beta2 = p.q2.beta(temp)
    leak1, leak2 = p.q1.leak(temp), p.q2.leak(temp)

    def currents(i1):
        i2 = (i1 * r4 - vos) / r4b
        ie2 = (i2 - leak2) * (beta2 + 1) / beta2
        ie1 = i1 - ie2 / (beta2 + 1) - leak1
        return i2, ie1, ie2

    def balance(i1):
        _, ie1, ie2 = currents(i1)
        return p.q1.vbe(ie1, temp) - p.q2.vbe(ie2, temp) + dvbe - ie2 * r1

    i1 = solve(balance, 2e-6, 100e-6)
    i2, ie1, ie2 = currents(i1)
    va = p.q1.vbe(ie1, temp)
    return Point(i1, i2, ie1, ie2, va, va + i1 * rx, r4)


def vtap(p, temp, **kwargs):
    return core(p, temp, **kwargs).vtap


def vref(p, temp, **kwargs):
    return curve_at(p.temps, p.buffer_ratio, temp) * vtap(p, temp, **kwargs)


def preamp_gain(p, temp):
    """G = I R4 / VT, the gain from the amplifier's input to delta-Vbe's divider."""
    point = core(p, temp)
    return point.i1 * point.r4 / thermal_voltage(temp)


def offset_weight(p, temp, step=1e-4):
    """dVREF / dVos of the error amplifier."""
    vos = curve_at(p.temps, p.erramp_vos, temp)
    return (vref(p, temp, vos=vos + step) - vref(p, temp, vos=vos - step)) / (2 * step)


# NOISE
LOW_HZ, HIGH_HZ = 0.1, 10.0


@dataclass
class NoiseTerm:
    """One block's noise at VREF, split into K/f and white parts, with the
    block's weight from its own input to VREF."""
    name: str
    flicker: float    # K of K/f at VREF, V^2
    white: float      # V^2/Hz at VREF
    weight: float = 1.0

    @classmethod
    def from_band(cls, name, flicker_v2, white_v2, weight=1.0, low=LOW_HZ, high=HIGH_HZ):
        """Terms from integrated powers over low to high, as .noise reports them."""
        return cls(name, flicker_v2 / math.log(high / low), white_v2 / (high - low), weight)

    @property
    def input_flicker(self):
        """K of K/f at the block's own input, V^2."""
        return self.flicker / self.weight ** 2

    def power(self, low=LOW_HZ, high=HIGH_HZ):
        return self.flicker * math.log(high / low) + self.white * (high - low)


def band_noise(terms, low=LOW_HZ, high=HIGH_HZ):
    """RMS noise at VREF from low to high."""
    return math.sqrt(sum(term.power(low, high) for term in terms))


def noise_density(terms, frequency):
    return math.sqrt(sum(term.flicker / frequency + term.white for term in terms))


def noise_terms(groups, amplifiers):
    """Model terms at VREF. The core's and the other blocks' generators come from
    .noise of the whole reference, grouped by (block, part, kind), and each
    amplifier's from its own bench: amplifiers maps "erramp" and "buffer" to
    (K of K/f, white V^2/Hz, weight), read at the amplifier's input."""
    sums = {}
    for (block, part, kind), power in groups.items():
        if block in ("xerramp", "xbuffer"):
            continue
        name = f"core {part}" if block == "xcore" else "other"
        flicker, white = sums.get(name, (0.0, 0.0))
        if kind == "flicker":
            flicker += power
        else:
            white += power
        sums[name] = (flicker, white)
    terms = []
    for name, (flicker, white) in sorted(sums.items()):
        terms.append(NoiseTerm.from_band(f"{name} flicker", flicker, 0.0))
        terms.append(NoiseTerm.from_band(f"{name} white", 0.0, white))
    for name in ("erramp", "buffer"):
        flicker, white, weight = amplifiers[name]
        terms.append(NoiseTerm(f"{name} flicker", flicker * weight ** 2, 0.0, weight))
        terms.append(NoiseTerm(f"{name} white", 0.0, white * weight ** 2, weight))
    return terms


def largest_gap(predicted, circuit):
    """Largest |model - circuit| over a curve, V."""
    if len(predicted) != len(circuit) or not predicted:
        raise ValueError(f"{len(predicted)} model points against {len(circuit)} circuit points")
    gaps = [a - b for a, b in zip(predicted, circuit)]
    if not all(math.isfinite(gap) for gap in gaps):
        raise ValueError("non-finite point in a curve")
    return max(abs(gap) for gap in gaps)


# ERROR BUDGET
MISMATCH = ("dvbe", "erramp_vos", "buffer_vos", "r4_ratio", "rx_ratio")
SOURCE = {"dvbe": "npn pair", "erramp_vos": "error amplifier", "buffer_vos": "buffer",
          "r4_ratio": "R4A against R4B", "rx_ratio": "Rx against R1"}


def load(record, design=None):
    """Parameters from the record that benches/model.py writes at one corner."""
    return Parameters.from_benches(design or Design(), record["temps"], record["devices"],
                                   record["erramp_vos"], record["buffer_ratio"])


def sensitivities(p, temp, step=1e-4):
    """dVREF per unit of each mismatch term: V/V for delta-Vbe and the two
    offsets, V per unit ratio for the two resistor ratios."""
    def slope(**change):
        up = vref(p, temp, **change)
        down = vref(p, temp, **{key: -value for key, value in change.items()})
        return (up - down) / (2 * step)

    return {
        "dvbe": slope(dvbe=step),
        "erramp_vos": offset_weight(p, temp, step),
        "buffer_vos": curve_at(p.temps, p.buffer_ratio, temp),
        "r4_ratio": slope(r4_ratio=step),
        "rx_ratio": slope(rx_ratio=step),
    }


def sigma_budget(p, sigmas, temp=27.0):
    """Each source's VREF sigma in % of VREF, and their root sum of squares."""
    weights = sensitivities(p, temp)
    nominal = vref(p, temp)
    shares = {name: 100 * abs(weights[name]) * sigmas[name] / nominal for name in MISMATCH}
    return shares, math.sqrt(sum(share ** 2 for share in shares.values()))


def sample_sigma(values):
    return statistics.stdev(values)


def covariance(columns):
    """Sample covariance matrix of equally long columns."""
    count = len(columns[0])
    means = [sum(column) / count for column in columns]
    return [[sum((a - mean_a) * (b - mean_b) for a, b in zip(column_a, column_b)) / (count - 1)
             for column_b, mean_b in zip(columns, means)] for column_a, mean_a in zip(columns, means)]


def cholesky(matrix):
    """Lower factor L with L L^T = matrix. A pivot that rounding leaves at zero
    or below is taken as zero, since the pair's three readings can be almost
    exactly proportional."""
    size = len(matrix)
    lower = [[0.0] * size for _ in range(size)]
    for row in range(size):
        for column in range(row + 1):
            known = sum(lower[row][k] * lower[column][k] for k in range(column))
            if row == column:
                lower[row][row] = math.sqrt(max(matrix[row][row] - known, 0.0))
            elif lower[column][column] > 0:
                lower[row][column] = (matrix[row][column] - known) / lower[column][column]
    return lower


@dataclass
class Mismatch:
    """Mismatch statistics of the sources of VREF error. The pair's delta-Vbe is
    read at pair_temps and drawn with its covariance there, so its temperature
    law is the measured one. The two resistor ratios share R4A and are drawn
    with their covariance, and the amplifiers' offsets on their own."""
    pair_temps: list
    pair: list          # covariance of delta-Vbe at pair_temps, V^2
    resistors: list     # covariance of r4_ratio and rx_ratio
    erramp_vos: float   # sigma, V
    buffer_vos: float

    @classmethod
    def from_samples(cls, pair_temps, pair_columns, r4_ratio, rx_ratio, erramp_vos, buffer_vos):
        return cls(list(pair_temps), covariance(pair_columns), covariance([r4_ratio, rx_ratio]),
                   sample_sigma(erramp_vos), sample_sigma(buffer_vos))

    def sigmas(self, temp=27.0):
        """Each source's sigma at temp, in the model's units."""
        pair = [math.sqrt(self.pair[index][index]) for index in range(len(self.pair_temps))]
        return {"dvbe": curve_at(self.pair_temps, pair, temp), "erramp_vos": self.erramp_vos,
                "buffer_vos": self.buffer_vos, "r4_ratio": math.sqrt(self.resistors[0][0]),
                "rx_ratio": math.sqrt(self.resistors[1][1])}

    def law(self):
        """delta-Vbe at each of pair_temps per volt at 27 C, by regression over the samples."""
        middle = self.pair_temps.index(27)
        return [row[middle] / self.pair[middle][middle] for row in self.pair]

    def correlation(self):
        """Correlation of R4B / R4A and Rx / R1."""
        return self.resistors[0][1] / math.sqrt(self.resistors[0][0] * self.resistors[1][1])

    def draw(self, generator):
        """One part: a function of temperature giving each term."""
        def correlated(matrix):
            factor = cholesky(matrix)
            normal = [generator.gauss(0.0, 1.0) for _ in matrix]
            return [sum(factor[row][k] * normal[k] for k in range(row + 1)) for row in range(len(matrix))]

        pair = correlated(self.pair)
        r4_ratio, rx_ratio = correlated(self.resistors)
        fixed = {"erramp_vos": generator.gauss(0.0, self.erramp_vos), "buffer_vos": generator.gauss(0.0, self.buffer_vos),
                 "r4_ratio": r4_ratio, "rx_ratio": rx_ratio}

        def terms(temp):
            return dict(fixed, dvbe=curve_at(self.pair_temps, pair, temp))

        return terms


# TRIMMED MONTE CARLO
TARGET = 1.200


@dataclass
class Trimmed:
    code: int
    untrimmed_pct: float
    error_27_pct: float
    worst_pct: float       # largest error from TARGET over the temperatures
    drift_ppm: float


def trimmed_monte_carlo(p, mismatch, count, seed, temps=None):
    """Parts drawn from the mismatch statistics around the nominal part, each
    trimmed at 27 C to the code closest to TARGET. VREF is the nominal curve at
    that code plus each term times its sensitivity at that temperature."""
    temps = list(p.temps if temps is None else temps)
    if 27.0 not in temps:
        temps.append(27.0)
    temps.sort()
    codes = range(32)
    table = {code: [vref(p, temp, code=code) for temp in temps] for code in codes}
    weights = [sensitivities(p, temp) for temp in temps]
    middle = temps.index(27.0)
    generator = random.Random(seed)
    results = []
    for _ in range(count):
        terms = mismatch.draw(generator)
        shift = []
        for temp, weight in zip(temps, weights):
            draw = terms(temp)
            shift.append(sum(weight[name] * draw[name] for name in MISMATCH))
        code = min(codes, key=lambda code: (abs(table[code][middle] + shift[middle] - TARGET), code))
        curve = [value + delta for value, delta in zip(table[code], shift)]
        untrimmed = table[p.design.code][middle] + shift[middle]
        span = max(temps) - min(temps)
        results.append(Trimmed(code, 100 * (untrimmed - TARGET) / TARGET,
                               100 * (curve[middle] - TARGET) / TARGET,
                               100 * max(abs(value - TARGET) for value in curve) / TARGET,
                               1e6 * (max(curve) - min(curve)) / (curve[middle] * span)))
    return results


def set_ranges(results, size=30):
    """Lowest and highest drift and error at 27 C of each set of size parts, in draw order."""
    ranges = []
    for start in range(0, len(results) - size + 1, size):
        part = results[start:start + size]
        ranges.append({"drift": (min(r.drift_ppm for r in part), max(r.drift_ppm for r in part)),
                       "error": (min(r.error_27_pct for r in part), max(r.error_27_pct for r in part))})
    return ranges


def chance_sigma_above(sigma_pct, limit_pct, samples, sets, seed):
    """Chance that a set of `samples` parts drawn at sigma_pct reads a sample
    sigma above limit_pct."""
    generator = random.Random(seed)
    above = 0
    for _ in range(sets):
        if sample_sigma([generator.gauss(0.0, sigma_pct) for _ in range(samples)]) > limit_pct:
            above += 1
    return above / sets


def box_drift(p, temps=None, **kwargs):
    """Box drift of the model's VREF over temps, ppm/C."""
    temps = list(p.temps if temps is None else temps)
    curve = [vref(p, temp, **kwargs) for temp in temps]
    return 1e6 * (max(curve) - min(curve)) / (vref(p, 27.0, **kwargs) * (max(temps) - min(temps)))


def drift_shares(p):
    """Box drift at code 16 as it is, and with each second-order current taken out."""
    from copy import deepcopy
    without_leakage = deepcopy(p)
    for array in (without_leakage.q1, without_leakage.q2):
        array.leak_ref = [0.0] * len(array.leak_ref)
    without_base = deepcopy(p)
    without_base.q2.beta_ref = [1e12] * len(without_base.q2.beta_ref)
    without_offset = deepcopy(p)
    without_offset.erramp_vos = [0.0] * len(p.erramp_vos)
    flat_ratio = deepcopy(p)
    flat_ratio.buffer_ratio = [p.design.buffer_gain] * len(p.buffer_ratio)
    return {
        "as simulated": box_drift(p),
        "without substrate leakage": box_drift(without_leakage),
        "without Q2 base current": box_drift(without_base),
        "without the error amplifier's offset": box_drift(without_offset),
        "buffer at its ideal ratio": box_drift(flat_ratio),
    }
