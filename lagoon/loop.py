# ------------------------------------------------------------------------------
# loop.py    Charge-pump loop filter placement, margins and sizing
# ------------------------------------------------------------------------------
import functools
import math
import numbers
from dataclasses import dataclass

import numpy
import sympy

from . import lock

# ==============================================================================
# Targets and search grid
# ==============================================================================
KVCO_LOW_HZ_PER_V    = 1e9
KVCO_HIGH_HZ_PER_V   = 6e9
KVCO_DESIGN_HZ_PER_V = math.sqrt(KVCO_LOW_HZ_PER_V * KVCO_HIGH_HZ_PER_V)
GAIN_POINTS          = 21
MARGIN_MIN_DEG       = 45.0
LOCK_MAX_US          = 5.0
SETTLED_MAX_PCT      = 0.05
CROSSOVER_OF_REF     = 0.1

CROSSOVER_LOW_OF_REF = 1e-3
CROSSOVER_POINTS     = 241
RATIO_LOW            = 2.0
RATIO_HIGH           = 200.0
RATIO_POINTS         = 161

CROSSOVER_LOW_HZ     = 1.0
CROSSOVER_HIGH_HZ    = 1e13
CROSSOVER_PASSES     = 100
CROSSOVER_TOLERANCE  = 1e-13

# The event model runs on at most this many of the smallest candidates
LOCK_TRIALS          = 40

GAINS      = {"low": KVCO_LOW_HZ_PER_V, "design": KVCO_DESIGN_HZ_PER_V, "high": KVCO_HIGH_HZ_PER_V}
NOMINAL    = ((1.0, 1.0, 1.0),)
LOCK_GAINS = ("low", "high")


class LoopError(Exception):
    pass


# ==============================================================================
# Filter impedance
# ==============================================================================
@functools.cache
def impedance_expression():
    """Z(s) from VCTRL to ground, by nodal analysis of R in series with C1, shunted by C2."""
    s, R, C1, C2 = sympy.symbols("s R C1 C2", positive=True)

    # Nodes VCTRL and the R to C1 junction, unit current into VCTRL
    admittance = sympy.Matrix([[s * C2 + 1 / R, -1 / R],
                               [-1 / R,          1 / R + s * C1]])
    voltages = admittance.LUsolve(sympy.Matrix([1, 0]))
    return sympy.cancel(voltages[0]), (s, R, C1, C2)


@functools.cache
def _impedance_function():
    expression, symbols = impedance_expression()
    return sympy.lambdify(symbols, expression, modules=numpy)


def impedance(frequency_hz, r_ohm, c1_f, c2_f):
    s = 2j * math.pi * numpy.asarray(frequency_hz, dtype=float)
    return numpy.asarray(_impedance_function()(s, r_ohm, c1_f, c2_f), dtype=complex)


# ==============================================================================
# Open loop and margins
# ==============================================================================
def open_loop(frequency_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division):
    """Icp Z(s) Kvco / (N s), phase in cycles, Kvco in Hz/V."""
    s = 2j * math.pi * numpy.asarray(frequency_hz, dtype=float)
    return icp_a * impedance(frequency_hz, r_ohm, c1_f, c2_f) * kvco_hz_per_v / (division * s)


def crossover_hz(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, loop=open_loop):
    """Frequency of |L| = 1, by Illinois false position on log |L| against log f.

    Every argument may be an array. |L| falls with frequency at every point of
    this filter, so one bracket from 1 Hz to 10 THz holds the only crossing."""
    arguments = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in
                                         (icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division)))

    def level(log_frequency):
        with numpy.errstate(divide="ignore"):
            return numpy.log(numpy.abs(loop(numpy.exp(log_frequency), *arguments)))

    low = numpy.full(arguments[0].shape, math.log(CROSSOVER_LOW_HZ))
    high = numpy.full(arguments[0].shape, math.log(CROSSOVER_HIGH_HZ))
    level_low, level_high = level(low), level(high)
    if not (numpy.all(level_low > 0.0) and numpy.all(level_high < 0.0)):
        raise LoopError("the open loop does not cross unity gain between 1 Hz and 10 THz")

    # Illinois: halve the kept end's level when the same end survives twice
    side = numpy.zeros(low.shape, dtype=int)
    for _ in range(CROSSOVER_PASSES):
        middle = (low * level_high - high * level_low) / (level_high - level_low)
        level_middle = level(middle)
        above = level_middle > 0.0
        low, level_low = numpy.where(above, middle, low), numpy.where(above, level_middle, level_low)
        high, level_high = numpy.where(above, high, middle), numpy.where(above, level_high, level_middle)
        level_high = numpy.where(above & (side == 1), 0.5 * level_high, level_high)
        level_low = numpy.where(~above & (side == -1), 0.5 * level_low, level_low)
        side = numpy.where(above, 1, -1)
        if numpy.all((high - low < CROSSOVER_TOLERANCE) | (numpy.abs(level_middle) < CROSSOVER_TOLERANCE)):
            break
    else:
        raise LoopError("the unity-gain crossover did not converge")
    return numpy.exp(numpy.where(numpy.abs(level_low) < numpy.abs(level_high), low, high))


def sampling_delay_deg(crossover_hz, reference_hz):
    """wc T_ref / 2 in degrees."""
    return numpy.degrees(math.pi * numpy.asarray(crossover_hz) / reference_hz)


def margins(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, loop=open_loop):
    """Crossover, phase margin with the sampling delay, and without it."""
    crossover = crossover_hz(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, loop)
    phase = numpy.degrees(numpy.angle(loop(crossover, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division)))

    # Angle of L taken in (-360, 0] degrees
    continuous = 180.0 + numpy.where(phase > 0.0, phase - 360.0, phase)
    return crossover, continuous - sampling_delay_deg(crossover, reference_hz), continuous


def phase_margin_deg(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz):
    """Phase margin with the sampling delay wc T_ref / 2 taken off."""
    return margins(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz)[1]


def least_margin(gains_hz_per_v, margins_deg):
    """Gain and value of the least margin; the first of equal ones."""
    gains = numpy.asarray(gains_hz_per_v, dtype=float)
    values = numpy.asarray(margins_deg, dtype=float)
    if values.size == 0 or gains.shape != values.shape:
        raise LoopError("no margins, or not one margin per gain, to pick the least from")
    if not numpy.all(numpy.isfinite(values)):
        raise LoopError("a margin is not a finite number")
    index = int(numpy.argmin(values))
    return float(gains[index]), float(values[index])


# ==============================================================================
# Placement
# ==============================================================================
def place(icp_a, crossover_hz, ratio_b, kvco_hz_per_v, division):
    """R, C1 and C2 with the zero and pole symmetric about the crossover, b = C1 / C2."""
    wc = 2.0 * math.pi * numpy.asarray(crossover_hz, dtype=float)
    root = numpy.sqrt(1.0 + numpy.asarray(ratio_b, dtype=float))
    total = icp_a * kvco_hz_per_v * root / (division * wc ** 2)
    c2 = total / root ** 2
    c1 = ratio_b * c2
    return root / (wc * c1), c1, c2


# ==============================================================================
# Sizing
# ==============================================================================
@dataclass
class LoopSizes:
    r_ohm: float
    c1_f: float
    c2_f: float
    crossover_hz: float
    ratio: float
    icp_a: float
    up_a: float
    down_a: float
    division: int
    reference_hz: float
    lo_hz: float
    vdd_v: float
    gain_hz_per_v: dict
    crossover_at_hz: dict
    margin_deg: dict
    continuous_margin_deg: dict
    least_margin_deg: float
    least_margin_gain_hz_per_v: float
    lock_time_us: dict
    settled_vctrl_v: dict
    settled_error_pct: dict
    candidates_tried: int
    corner_margins: dict = None
    spur_dbc: dict = None
    static_offset_ps: dict = None
    net_charge_c: float = 0.0

    @property
    def capacitance_f(self):
        return self.c1_f + self.c2_f


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0.0 < float(value) < math.inf:
        raise LoopError(f"loop sizing: {name} of {value!r} is not a positive number")
    return float(value)


def _grid(reference_hz, crossovers_hz, ratios):
    if crossovers_hz is None:
        crossovers_hz = numpy.geomspace(CROSSOVER_LOW_OF_REF, CROSSOVER_OF_REF, CROSSOVER_POINTS) * reference_hz
    if ratios is None:
        ratios = numpy.geomspace(RATIO_LOW, RATIO_HIGH, RATIO_POINTS)
    crossovers = numpy.asarray(crossovers_hz, dtype=float).ravel()
    ratios = numpy.asarray(ratios, dtype=float).ravel()
    if crossovers.size == 0 or ratios.size == 0:
        raise LoopError("an empty crossover or b grid was given")
    if not (numpy.all(crossovers > 0.0) and numpy.all(ratios > 0.0)):
        raise LoopError("crossovers and b must be positive")
    return crossovers, ratios


def _corner_factors(corners):
    factors = [tuple(float(value) for value in entry) for entry in corners]
    if (1.0, 1.0, 1.0) not in factors:
        raise LoopError("the corners must hold tt, whose factors are 1, 1 and 1")
    for entry in factors:
        if len(entry) != 3 or not all(0.0 < value < math.inf for value in entry):
            raise LoopError(f"corner factors {entry!r} are not three positive numbers")
    return factors


def _span(values, scale, unit):
    low, high = values.min() / scale, values.max() / scale
    return f"{low:.3g}{unit}" if low == high else f"{low:.3g} to {high:.3g}{unit}"


def slowest(results):
    """Gain name of the latest lock, then of the largest settled error; the first of equal ones."""
    if not results:
        raise LoopError("no lock results to pick the slowest from")
    return max(results, key=lambda name: results[name][:2])


def best_failure(failures):
    """Key of the failure whose slowest gain locks soonest, then settles closest; the first of equal ones."""
    if not failures:
        raise LoopError("no failed candidates to pick the best from")
    return min(failures, key=lambda key: failures[key][1][:2])


def _lock(r_ohm, c1_f, c2_f, gain, division, reference_hz, lo_hz, vdd_v, up_a, down_a, net_charge_c=0.0):
    """Lock time, settled error, settled VCTRL, reference spur and static offset of one event-model run."""
    run = lock.simulate(r_ohm, c1_f, c2_f, gain, division, reference_hz, lo_hz, vdd_v, up_a, down_a,
                        net_charge_c=net_charge_c)
    return (lock.lock_time_us(run.edges_s, reference_hz),
            lock.worst_error_pct(run.edges_s, reference_hz, run.run_s),
            float(run.settled_vctrl_v),
            lock.predicted_spur_dbc(run),
            lock.static_offset_ps(run))


def corner_margins(corner_values, division, reference_hz):
    """Least margin over 1 to 6 GHz/V and its gain at each corner, from its (Icp, R, C1, C2)."""
    if not corner_values:
        raise LoopError("no corner values to take the margins at")
    gains = numpy.geomspace(KVCO_LOW_HZ_PER_V, KVCO_HIGH_HZ_PER_V, GAIN_POINTS)
    table = {}
    for name, (icp_a, r_ohm, c1_f, c2_f) in corner_values.items():
        crossing, margin, _ = margins(icp_a, r_ohm, c1_f, c2_f, gains, division, reference_hz)
        gain, least = least_margin(gains, margin)
        table[name] = {"icp_a": float(icp_a), "r_ohm": float(r_ohm), "c1_f": float(c1_f), "c2_f": float(c2_f),
                       "least_margin_deg": least, "least_margin_gain_hz_per_v": gain,
                       "margin_low_deg": float(margin[0]), "margin_high_deg": float(margin[-1]),
                       "crossover_high_hz": float(crossing[-1])}
    return table


def least_corner(table):
    """Corner name and entry of the least margin; the first of equal ones."""
    if not table:
        raise LoopError("no corner margins to pick the least from")
    name = min(table, key=lambda key: table[key]["least_margin_deg"])
    return name, table[name]


def figures(r_ohm, c1_f, c2_f, crossover_hz, ratio, icp_a, up_a, down_a, division, reference_hz, lo_hz, vdd_v,
            locks=None, corner_values=None, net_charge_c=0.0):
    """Margins over the gains and the predicted lock of one filter.

    With corner_values, the least margin is the least over those corners too."""
    if locks is None:
        locks = {name: _lock(r_ohm, c1_f, c2_f, GAINS[name], division, reference_hz, lo_hz, vdd_v, up_a, down_a,
                             net_charge_c)
                 for name in LOCK_GAINS}
    chosen = float(r_ohm), float(c1_f), float(c2_f)
    gains = numpy.geomspace(KVCO_LOW_HZ_PER_V, KVCO_HIGH_HZ_PER_V, GAIN_POINTS)
    named = {name: [float(value) for value in margins(icp_a, *chosen, gain, division, reference_hz)]
             for name, gain in GAINS.items()}
    least_gain, least = least_margin(gains, margins(icp_a, *chosen, gains, division, reference_hz)[1])
    sizes = LoopSizes(
        *chosen, float(crossover_hz), float(ratio), icp_a, up_a, down_a, division, reference_hz,
        lo_hz, vdd_v,
        gain_hz_per_v=dict(GAINS),
        crossover_at_hz={name: values[0] for name, values in named.items()},
        margin_deg={name: values[1] for name, values in named.items()},
        continuous_margin_deg={name: values[2] for name, values in named.items()},
        least_margin_deg=least,
        least_margin_gain_hz_per_v=least_gain,
        lock_time_us={name: locks[name][0] for name in LOCK_GAINS},
        settled_error_pct={name: locks[name][1] for name in LOCK_GAINS},
        settled_vctrl_v={name: locks[name][2] for name in LOCK_GAINS},
        candidates_tried=0,
        spur_dbc={name: locks[name][3] for name in LOCK_GAINS},
        static_offset_ps={name: locks[name][4] for name in LOCK_GAINS},
        net_charge_c=float(net_charge_c))
    if corner_values:
        table = corner_margins(corner_values, division, reference_hz)
        _, worst = least_corner(table)
        sizes.corner_margins = table
        if worst["least_margin_deg"] < sizes.least_margin_deg:
            sizes.least_margin_deg = worst["least_margin_deg"]
            sizes.least_margin_gain_hz_per_v = worst["least_margin_gain_hz_per_v"]
    return sizes


def holds(sizes, margin_min_deg=MARGIN_MIN_DEG):
    """Name of the first target a filter's figures miss, or None."""
    if sizes.least_margin_deg < margin_min_deg:
        return f"{margin_min_deg:g} degrees of margin with the sampling delay"
    if sizes.crossover_at_hz["high"] > CROSSOVER_OF_REF * sizes.reference_hz:
        return "a crossover at 6 GHz/V within one tenth of the reference"
    for name in LOCK_GAINS:
        if sizes.lock_time_us[name] > LOCK_MAX_US or sizes.settled_error_pct[name] >= SETTLED_MAX_PCT:
            return f"lock within {LOCK_MAX_US:g} us at {GAINS[name] / 1e9:g} GHz/V"
    return None


def size_loop(icp_a, division, reference_hz, lo_hz, vdd_v, up_a=None, down_a=None,
              crossovers_hz=None, ratios=None, margin_min_deg=MARGIN_MIN_DEG, corners=NOMINAL, net_charge_c=0.0):
    """Least C1 + C2 whose margin, crossover and predicted lock meet their targets at 1 to 6 GHz/V.

    corners holds the pump current, R and C of each corner over their tt values,
    and the margin must hold at every one of them."""
    up_a = icp_a if up_a is None else up_a
    down_a = icp_a if down_a is None else down_a
    icp_a, up_a, down_a, division, reference_hz, lo_hz, vdd_v = (
        _positive(name, value) for name, value in (("pump current", icp_a), ("UP current", up_a),
                                                   ("DN current", down_a), ("division", division),
                                                   ("reference", reference_hz), ("LO", lo_hz), ("vdd", vdd_v)))
    if division != round(division) or abs(lo_hz / (division * reference_hz) - 1.0) > 1e-9:
        raise LoopError(f"loop sizing: LO {lo_hz / 1e6:g} MHz is not {division:g} times "
                        f"the reference {reference_hz / 1e6:g} MHz")
    division = int(division)
    crossovers, ratios = _grid(reference_hz, crossovers_hz, ratios)
    searched = f"no loop of crossover {_span(crossovers, 1e6, ' MHz')} and b {_span(ratios, 1.0, '')}"

    # Linear checks, once per b
    # place() scales R, C1 and C2 with the crossover, so at any gain the loop is
    # one curve shifted in frequency. The crossover over the design crossover and
    # the margin without delay depend on b and the gain alone, and only the
    # sampling delay is worked out over the whole grid.
    # The corner factors scale R and C alike in every candidate, so each corner
    # keeps that property.
    factors = _corner_factors(corners)
    gains = numpy.geomspace(KVCO_LOW_HZ_PER_V, KVCO_HIGH_HZ_PER_V, GAIN_POINTS)
    r, c1, c2 = place(icp_a, crossovers[0], ratios, KVCO_DESIGN_HZ_PER_V, division)
    margin = None
    for icp_factor, r_factor, c_factor in factors:
        crossing, _, continuous = margins(icp_a * icp_factor, r_factor * r[:, None], c_factor * c1[:, None],
                                          c_factor * c2[:, None], gains[None, :], division, reference_hz)
        crossing = crossovers[:, None, None] * (crossing / crossovers[0])[None, :, :]
        here = continuous[None, :, :] - sampling_delay_deg(crossing, reference_hz)
        margin = here if margin is None else numpy.minimum(margin, here)
        if (icp_factor, r_factor, c_factor) == (1.0, 1.0, 1.0):
            holds_crossover = crossing[:, :, -1] <= CROSSOVER_OF_REF * reference_hz
    holds_margin = numpy.all(margin >= margin_min_deg, axis=2)
    if not numpy.any(holds_margin & holds_crossover):
        if not numpy.any(holds_margin):
            raise LoopError(f"{searched} keeps {margin_min_deg:g} degrees of margin with the sampling delay at "
                            f"every gain from 1 to 6 GHz/V (best {margin.min(axis=2).max():.1f} degrees)")
        least = crossing[:, :, -1][holds_margin].min()
        raise LoopError(f"{searched} keeps {margin_min_deg:g} degrees of margin with the crossover at 6 GHz/V "
                        f"within one tenth of the reference (least {least / 1e6:.3g} MHz, "
                        f"limit {CROSSOVER_OF_REF * reference_hz / 1e6:.3g} MHz)")

    # Candidates, placed at the design gain
    crossover, ratio = (array.ravel() for array in numpy.meshgrid(crossovers, ratios, indexing="ij"))
    r, c1, c2 = place(icp_a, crossover, ratio, KVCO_DESIGN_HZ_PER_V, division)
    passing = numpy.flatnonzero((holds_margin & holds_crossover).ravel())

    # Event model in order of total capacitance
    order = passing[numpy.argsort(c1[passing] + c2[passing], kind="stable")][:LOCK_TRIALS]
    failures = {}
    for tried, index in enumerate(order, start=1):
        results = {name: _lock(r[index], c1[index], c2[index], GAINS[name], division, reference_hz, lo_hz,
                               vdd_v, up_a, down_a, net_charge_c) for name in LOCK_GAINS}
        if all(time_us <= LOCK_MAX_US and error_pct < SETTLED_MAX_PCT for time_us, error_pct, *_ in results.values()):
            break
        name = slowest(results)
        failures[index] = (name, results[name])
    else:
        name, (time_us, error_pct, *_) = failures[best_failure(failures)]
        raise LoopError(f"{searched} (the {tried} smallest that hold the margin and crossover) locks within "
                        f"{LOCK_MAX_US:g} us at 1 and 6 GHz/V with the per-cycle error below {SETTLED_MAX_PCT:g} % "
                        f"over the last 2 us (best {time_us:.4f} us and {error_pct:.2g} % at "
                        f"{GAINS[name] / 1e9:g} GHz/V)")

    # Figures of the chosen loop, worked out afresh from its own values
    sizes = figures(r[index], c1[index], c2[index], crossover[index], ratio[index], icp_a, up_a, down_a, division,
                    reference_hz, lo_hz, vdd_v, locks=results, net_charge_c=net_charge_c)
    sizes.candidates_tried = tried
    return sizes
