# ------------------------------------------------------------------------------
# filter.py    Polyphase filter sizing, mismatch and fault predictions
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy

from . import polyphase
from .switch import worst
from .corners import CORNERS

# ==============================================================================
# Design rules and conditions
# ==============================================================================
RF_SOURCE_OHM       = 100.0
IF_LOAD_F           = 50e-15
SOURCE_OVER_R1      = 0.1
GAIN_LOSS_DB        = 2.0
# Node allowance of the capacitor rule, fixed: the drawn wiring grows the block past its box
RULE_PARASITIC_F    = 5e-15
MISMATCH_TARGET_DB  = 43.0
MISMATCH_SAMPLES    = 40
MISMATCH_SEED       = 20260
SIZING_DRAWS        = 400
SIZING_PERCENTILE   = 2.5
PERCENTILE_METHOD   = "linear"
DRAW_COLUMNS        = 24
FAULT_FACTOR        = 1.3
EQUAL_MINIMUM_DB    = 0.1
SPREAD_POINTS       = 121
STAGGER_GRID        = numpy.arange(-0.4, 0.4001, 0.025)
STAGGER_BLOCK       = 64
WIDTH_MIN_UM        = 0.5
WIDTH_MAX_UM        = 4.0
WIDTH_STEP_UM       = 0.1
CAPACITANCE_MIN_F   = 10e-15
CAPACITANCE_MAX_F   = 2e-12

ORDERS = ("low_first", "high_first")


class FilterError(Exception):
    pass


# ==============================================================================
# Corner spread
# ==============================================================================
@dataclass(frozen=True)
class Geometry:
    width_um: float
    r1_length_um: float
    r2_length_um: float
    cap_side_um: float


def corner_factors(passive, geometry):
    """Resistance and capacitance of each stage at each corner over its tt value."""
    factors = {}
    for corner in CORNERS:
        name = corner.name
        capacitance = (passive.cmim_capacitance(geometry.cap_side_um, geometry.cap_side_um, name)
                       / passive.cmim_capacitance(geometry.cap_side_um, geometry.cap_side_um, "tt"))
        resistances = [passive.rppd_resistance(geometry.width_um, length, name)
                       / passive.rppd_resistance(geometry.width_um, length, "tt")
                       for length in (geometry.r1_length_um, geometry.r2_length_um)]
        factors[name] = (resistances[0], resistances[1], capacitance)
    return factors


def spread_range(factors):
    products = [r * c for r1, r2, c in factors.values() for r in (r1, r2)]
    return min(products), max(products)


# ==============================================================================
# Stagger: pole positions that keep the least rejection over the spread largest
# ==============================================================================
def spread_stages(factors):
    """RC products of each stage over tt to be covered: the spread, then each corner's own."""
    low, high = spread_range(factors)
    scales = numpy.geomspace(low, high, SPREAD_POINTS)
    stage_1 = numpy.concatenate([scales, [r1 * c for r1, _, c in factors.values()]])
    stage_2 = numpy.concatenate([scales, [r2 * c for _, r2, c in factors.values()]])
    return stage_1, stage_2


def least_rejection(ratios_1, ratios_2, factors, stages=None):
    """Least image rejection of the ideal filter over the RC spread and at each corner.

    ratios are the stage pole frequencies over the IF, in arrays of one shape."""
    stage_1, stage_2 = stages or spread_stages(factors)
    ratios_1 = numpy.asarray(ratios_1, dtype=float)[..., None]
    ratios_2 = numpy.asarray(ratios_2, dtype=float)[..., None]
    r1 = stage_1 / (2.0 * math.pi * ratios_1)
    r2 = stage_2 / (2.0 * math.pi * ratios_2)
    rejection = polyphase.symmetric_rejection_db(1.0, r1, 1.0, r2, 1.0)
    return rejection.min(axis=-1)


def stagger(factors, order):
    """Pole ratios (stage 1, stage 2) over the IF for one pole order."""
    if order not in ORDERS:
        raise FilterError(f"unknown pole order {order}")
    stages = spread_stages(factors)

    # Start from the best grid point of the order.  The grid is taken in blocks,
    # because temporaries of the whole grid fall out of the cache and take three
    # times as long.
    grid_1, grid_2 = numpy.meshgrid(numpy.exp(STAGGER_GRID), numpy.exp(STAGGER_GRID), indexing="ij")
    allowed = grid_1 < grid_2 if order == "low_first" else grid_1 > grid_2
    firsts, seconds = grid_1[allowed], grid_2[allowed]
    least = numpy.concatenate([least_rejection(firsts[block:block + STAGGER_BLOCK],
                                               seconds[block:block + STAGGER_BLOCK], factors, stages)
                               for block in range(0, len(firsts), STAGGER_BLOCK)])
    best = numpy.argmax(least)
    start = [math.log(firsts[best]), math.log(seconds[best])]

    def cost(point):
        first, second = numpy.exp(point)
        if (first < second) != (order == "low_first"):
            return 1e3
        return -float(least_rejection(first, second, factors, stages))

    point, value = simplex_minimum(cost, start, 1e-5, 1e-6, 2000)
    first, second = numpy.exp(point)
    return float(first), float(second), -float(value)


# ==============================================================================
# Simplex search
# ==============================================================================
def simplex_minimum(cost, start, point_tolerance, cost_tolerance, iterations):
    """Nelder-Mead minimum (point, cost) from start, step for step as scipy takes it.

    scipy.optimize is left out because its import alone takes a quarter of the time
    that lagoon size may take.  The steps, their order and the first simplex are
    those of scipy.optimize.minimize with method Nelder-Mead and no bounds, so the
    poles come out to the last digit, which test_filter checks."""
    start = numpy.asarray(start, dtype=float)
    count = len(start)
    simplex = numpy.empty((count + 1, count))
    simplex[0] = start
    for k in range(count):
        vertex = start.copy()
        vertex[k] = (1 + 0.05) * vertex[k] if vertex[k] != 0 else 0.00025
        simplex[k + 1] = vertex
    costs = numpy.array([cost(vertex.copy()) for vertex in simplex])
    order = numpy.argsort(costs)
    simplex, costs = simplex[order], costs[order]

    for _ in range(1, iterations):
        if (numpy.max(numpy.abs(simplex[1:] - simplex[0])) <= point_tolerance
                and numpy.max(numpy.abs(costs[0] - costs[1:])) <= cost_tolerance):
            break
        centre = numpy.add.reduce(simplex[:-1], 0) / count
        last = simplex[-1]

        # Reflect, then expand, contract or shrink
        reflected = 2 * centre - last
        reflected_cost = cost(reflected.copy())
        shrink = False
        if reflected_cost < costs[0]:
            expanded = 3 * centre - 2 * last
            expanded_cost = cost(expanded.copy())
            if expanded_cost < reflected_cost:
                simplex[-1], costs[-1] = expanded, expanded_cost
            else:
                simplex[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-2]:
            simplex[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-1]:
            contracted = 1.5 * centre - 0.5 * last
            contracted_cost = cost(contracted.copy())
            if contracted_cost <= reflected_cost:
                simplex[-1], costs[-1] = contracted, contracted_cost
            else:
                shrink = True
        else:
            contracted = 0.5 * centre + 0.5 * last
            contracted_cost = cost(contracted.copy())
            if contracted_cost < costs[-1]:
                simplex[-1], costs[-1] = contracted, contracted_cost
            else:
                shrink = True
        if shrink:
            for j in range(1, count + 1):
                simplex[j] = simplex[0] + 0.5 * (simplex[j] - simplex[0])
                costs[j] = cost(simplex[j].copy())

        order = numpy.argsort(costs)
        simplex, costs = simplex[order], costs[order]
    return simplex[0], numpy.min(costs)


# ==============================================================================
# Capacitor: the smallest within the gain loss limit of an ideal source
# ==============================================================================
def gain_loss_db(if_hz, ratio_1, ratio_2, capacitance, factors, parasitic, source=None):
    """Loss at the IF against an ideal-source unloaded filter, at each corner.

    The parasitic is one value for every node or a polyphase.Parasitic of IN, MID and OUT."""
    r1 = 1.0 / (2.0 * math.pi * if_hz * ratio_1 * capacitance)
    r2 = 1.0 / (2.0 * math.pi * if_hz * ratio_2 * capacitance)
    losses = {}
    for name, (k1, k2, kc) in factors.items():
        here_source = SOURCE_OVER_R1 * r1 if source is None else source[name]
        ideal = polyphase.symmetric_gain(if_hz, polyphase.WANTED, r1 * k1, capacitance * kc,
                                         r2 * k2, capacitance * kc, 1e-9, 0.0, 0.0)
        loaded = polyphase.symmetric_gain(if_hz, polyphase.WANTED, r1 * k1, capacitance * kc,
                                          r2 * k2, capacitance * kc, here_source, parasitic, IF_LOAD_F)
        losses[name] = float(20.0 * numpy.log10(abs(ideal) / abs(loaded)))
    return losses


def smallest_capacitance(if_hz, ratio_1, ratio_2, factors, parasitic):
    def excess(capacitance):
        return worst(gain_loss_db(if_hz, ratio_1, ratio_2, capacitance, factors, parasitic))[1] - GAIN_LOSS_DB

    if excess(CAPACITANCE_MAX_F) > 0:
        raise FilterError(f"no capacitor up to {CAPACITANCE_MAX_F * 1e12:g} pF keeps the loss within "
                          f"{GAIN_LOSS_DB:g} dB")
    if excess(CAPACITANCE_MIN_F) <= 0:
        return CAPACITANCE_MIN_F

    # Halved until the bracket is one float wide, so the side found on the
    # drawing grid does not depend on a root tolerance
    low, high = CAPACITANCE_MIN_F, CAPACITANCE_MAX_F
    middle = 0.5 * (low + high)
    while low < middle < high:
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        middle = 0.5 * (low + high)
    return high


# ==============================================================================
# Element values of one realisation
# ==============================================================================
def element_values(sizes, corner="tt", passive=None, source=None, resistor_scale=None,
                   capacitor_scale=None):
    """Network values at a corner, with optional per-element factors (8 resistors, 8 capacitors).

    Factors and sources with a leading sample axis give arrays of values, one per sample."""
    passive = passive or sizes.passive
    geometry = sizes.geometry
    r1 = passive.rppd_resistance(geometry.width_um, geometry.r1_length_um, corner)
    r2 = passive.rppd_resistance(geometry.width_um, geometry.r2_length_um, corner)
    capacitance = passive.cmim_capacitance(geometry.cap_side_um, geometry.cap_side_um, corner)
    resistors = numpy.array([r1] * 4 + [r2] * 4)
    capacitors = numpy.full(8, capacitance)
    if resistor_scale is not None:
        resistors = resistors * numpy.asarray(resistor_scale)
    if capacitor_scale is not None:
        capacitors = capacitors * numpy.asarray(capacitor_scale)
    if source is None:
        source = sizes.source_ohm[corner]
    return polyphase.network(resistors[..., :4], capacitors[..., :4], resistors[..., 4:], capacitors[..., 4:],
                             source, sizes.parasitic, IF_LOAD_F)


# ==============================================================================
# Sizes
# ==============================================================================
@dataclass
class FilterSizes:
    order: str
    ratio_1: float
    ratio_2: float
    least_ideal_db: float
    capacitance_f: float
    r1_ohm: float
    r2_ohm: float
    geometry: Geometry
    allowance: object
    passive: object = field(repr=False)
    if_hz: float = 0.0
    source_ohm: dict = field(default_factory=dict)
    factors: dict = field(default_factory=dict)

    @property
    def parasitic(self):
        return self.allowance.nodes

    @property
    def pole_1_hz(self):
        return self.if_hz * self.ratio_1

    @property
    def pole_2_hz(self):
        return self.if_hz * self.ratio_2


def provisional(passive, if_hz):
    """A first geometry, 230 fF and 1 um wide, to take the corner spread from."""
    capacitance = 230e-15
    side = passive.cmim_square_side(capacitance)
    r = 1.0 / (2.0 * math.pi * if_hz * capacitance)
    length = passive.rppd_length(r, 1.0)
    return Geometry(1.0, length, length, side)


def design(passive, if_hz, order, geometry=None):
    """Poles, capacitor and resistances for one pole order, before the resistor width is set.

    The corner spread is taken from geometry (a provisional one if none), and the
    capacitor from the rule's fixed allowance on every node."""
    factors = corner_factors(passive, geometry or provisional(passive, if_hz))
    ratio_1, ratio_2, least = stagger(factors, order)
    capacitance = smallest_capacitance(if_hz, ratio_1, ratio_2, factors, RULE_PARASITIC_F)
    side = passive.cmim_square_side(capacitance)
    capacitance = passive.cmim_capacitance(side, side, "tt")
    r1 = 1.0 / (2.0 * math.pi * if_hz * ratio_1 * capacitance)
    r2 = 1.0 / (2.0 * math.pi * if_hz * ratio_2 * capacitance)
    return ratio_1, ratio_2, least, capacitance, side, r1, r2, factors


def with_width(passive, width, side, r1, r2):
    return Geometry(width, passive.rppd_length(r1, width), passive.rppd_length(r2, width), side)


# ==============================================================================
# Mismatch samples
# ==============================================================================
def normal_draws(count=SIZING_DRAWS, seed=MISMATCH_SEED):
    """Standard normal draws: 8 resistors, 8 capacitors, 8 switch thresholds per sample."""
    generator = numpy.random.default_rng(seed)
    return generator.standard_normal((count, DRAW_COLUMNS))


def compared_samples(rows):
    """Draws or rejections of the samples set beside signoff's 40 mismatch samples."""
    # First 40 of the sizing draws, which equal normal_draws(40) because the generator fills rows in order
    return rows[:MISMATCH_SAMPLES]


def checked_draws(draws):
    """Draws as a float array of samples by columns, refused when empty or not finite."""
    try:
        draws = numpy.asarray(draws, dtype=float)
    except (TypeError, ValueError) as error:
        raise FilterError(f"mismatch draws are not numbers: {error}") from None
    if draws.ndim != 2 or draws.shape[1] != DRAW_COLUMNS:
        raise FilterError(f"mismatch draws must be rows of {DRAW_COLUMNS} values, not an array of shape {draws.shape}")
    if len(draws) == 0:
        raise FilterError("no mismatch draws to size the resistor width on")
    bad = numpy.flatnonzero(~numpy.isfinite(draws).all(axis=1))
    if bad.size:
        raise FilterError(f"{bad.size} of {len(draws)} mismatch draws are not finite (first in row {bad[0]})")
    return draws


def sizing_percentile(rejections):
    """2.5th percentile of the sample rejections, numpy.percentile with its linear method."""
    rejections = numpy.asarray(rejections, dtype=float)
    if rejections.size == 0:
        raise FilterError(f"no mismatch samples to take the {SIZING_PERCENTILE:g}th percentile of")

    # A sample without any image gives +inf and is kept.  NaN is refused here,
    # because it would fail every width and end the search on a wrong cause.
    if numpy.isnan(rejections).any():
        raise FilterError(f"{numpy.isnan(rejections).sum()} of {rejections.size} mismatch samples give no image "
                          f"rejection (NaN)")
    return float(numpy.percentile(rejections, SIZING_PERCENTILE, method=PERCENTILE_METHOD))


def mismatch_rejections(sizes, switch_source, draws, corner="tt", resistor_fault=None):
    """Image rejection of each mismatch sample at the IF.

    switch_source(threshold_shifts) gives the source resistance of the four phases, one row per
    sample, for the threshold shifts of the eight switches (I mixer first) in each row."""
    geometry = sizes.geometry
    passive = sizes.passive
    sigma_r = numpy.array([passive.rppd_sigma(geometry.width_um, geometry.r1_length_um)] * 4
                          + [passive.rppd_sigma(geometry.width_um, geometry.r2_length_um)] * 4)
    sigma_c = passive.cmim_sigma(geometry.cap_side_um, geometry.cap_side_um)
    resistor_scale = 1.0 + sigma_r * draws[:, :8]
    if resistor_fault is not None:
        resistor_scale = resistor_scale * resistor_fault
    capacitor_scale = 1.0 + sigma_c * draws[:, 8:16]
    values = element_values(sizes, corner, source=switch_source(draws[:, 16:24]), resistor_scale=resistor_scale,
                            capacitor_scale=capacitor_scale)
    return polyphase.image_rejection_db(values, sizes.if_hz)


# ==============================================================================
# Faults: one resistor 30 % high, heads included
# ==============================================================================
def fault_scale(index):
    scale = numpy.ones(8)
    scale[index] = FAULT_FACTOR
    return scale


def faulted_rejections(sizes):
    """Image rejection with each resistor in turn 30 % high, at every corner."""
    table = {}
    for index, name in enumerate(polyphase.RESISTORS):
        table[name] = {}
        for corner in CORNERS:
            values = element_values(sizes, corner.name, resistor_scale=fault_scale(index))
            table[name][corner.name] = polyphase.image_rejection_db(values, sizes.if_hz)
    return table


def worst_fault(table):
    """Resistor and corner with the least faulted image rejection."""
    flat = {(resistor, corner): value for resistor, row in table.items() for corner, value in row.items()}
    (resistor, corner), value = worst(flat, largest=False)
    return resistor, corner, value
