# ------------------------------------------------------------------------------
# sizing.py    Whole-downconverter sizing for one frequency plan
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace

import numpy

from . import floorplan, parasitics, polyphase, ring, switch
from . import filter as polyfilter
from .corners import BY_NAME, CORNERS

RETURN_OVER_SOURCE = 20.0
RETURN_WIDTH_UM    = 0.5
GEOMETRY_PASSES    = 6

# Footprints add a guard ring or keep-out to each drawn device
CMIM_KEEPOUT_UM    = 1.2
RPPD_FRAME_UM      = (1.48, 2.34)
SWITCH_FRAME_UM    = (1.08, 1.54)
BOX_SIDE_UM        = floorplan.BOX_SIDE_UM


class DesignError(Exception):
    pass


@dataclass
class Design:
    plan: object
    switch: object
    filter: object
    width_rejections: dict
    mismatch_db: numpy.ndarray
    sizing_db: numpy.ndarray
    faults: dict
    orders: dict = field(default_factory=dict)
    return_length_um: float = 0.0
    return_ohm: dict = field(default_factory=dict)
    dummy_side_um: float = 0.0
    top: object = None

    @property
    def swapped(self):
        return self.plan.lo_side == "high"

    @property
    def percentile_db(self):
        return polyfilter.sizing_percentile(self.sizing_db)


# ==============================================================================
# Resistor width from the percentile of the mismatch draws
# ==============================================================================
def switch_sources(data, passive, switch_sizes, corner, swapped, known=None):
    """Phase sources of each sample, one row each, for threshold draws in sigmas."""
    sigma = passive.vt_sigma(switch_sizes.width_um, switch_sizes.length_um)
    known = {} if known is None else known
    drive = (switch_sizes.width_um, switch_sizes.length_um, switch_sizes.ratio[corner], corner, swapped)

    # The width search repeats the same draws on every trial, and the geometry
    # passes of one order mostly keep the same switch, so the sources are worked
    # out once and kept against the switch's drive and the draws
    def sources(shifts_sigma):
        key = drive + (shifts_sigma.shape, shifts_sigma.tobytes())
        if key not in known:
            known[key] = switch.phase_sources(data, switch_sizes, BY_NAME[corner], shifts_sigma * sigma, swapped)
        return known[key]
    return sources


def mismatch_run(data, passive, filter_sizes, switch_sizes, swapped, draws, resistor_fault=None,
                 corner="tt"):
    sources = switch_sources(data, passive, switch_sizes, corner, swapped)
    return polyfilter.mismatch_rejections(filter_sizes, sources, draws, corner, resistor_fault)


def resistor_width(passive, filter_sizes, sources, draws, wiring=None):
    """Narrowest width on the grid whose 2.5th percentile of the draws meets the mismatch target.

    With wiring (a geometry to its Allowance), each trial width carries its own drawn wiring."""
    draws = polyfilter.checked_draws(draws)
    tried = {}
    width = polyfilter.WIDTH_MIN_UM
    while width <= polyfilter.WIDTH_MAX_UM + 1e-9:
        geometry = polyfilter.with_width(passive, round(width, 3), filter_sizes.geometry.cap_side_um,
                                         filter_sizes.r1_ohm, filter_sizes.r2_ohm)
        trial = replace(filter_sizes, geometry=geometry)
        if wiring is not None:
            trial = replace(trial, allowance=wiring(geometry))
        figure = polyfilter.sizing_percentile(polyfilter.mismatch_rejections(trial, sources, draws))
        tried[round(width, 3)] = figure
        if figure >= polyfilter.MISMATCH_TARGET_DB:
            return geometry, tried
        width += polyfilter.WIDTH_STEP_UM
    best_width, best = polyfilter.worst(tried)
    raise DesignError(f"no rppd width up to {polyfilter.WIDTH_MAX_UM:g} um gives a "
                      f"{polyfilter.SIZING_PERCENTILE:g}th percentile of {len(draws)} draws of "
                      f"{polyfilter.MISMATCH_TARGET_DB:g} dB (best {best:.2f} dB at {best_width:g} um)")


# ==============================================================================
# One pole order
# ==============================================================================
def wiring(geometry, switch_sizes, top):
    """Wiring allowance of the filter and mixer drawn at these sizes, with the top cell's routes."""
    filter_plan = floorplan.filter_of(geometry)
    _, mixer_plan, drawn = floorplan.folded_top(filter_plan, switch_sizes, top)
    routes = parasitics.Routes(drawn.in_length_um, drawn.out_length_um)
    return parasitics.allowance(filter_plan, mixer_plan, routes)


def size_order(data, passive, plan, order, draws, top):
    """Sizes of one pole order, passed over until the resistor geometry repeats.

    The capacitor and the switch follow the rule's fixed allowance, and the
    width search and every figure after it the drawn wiring."""
    if_hz = float(plan.if_hz)
    swapped = plan.lo_side == "high"
    geometry = None
    known = {}
    for _ in range(GEOMETRY_PASSES):
        ratio_1, ratio_2, least, capacitance, side, r1, r2, factors = \
            polyfilter.design(passive, if_hz, order, geometry)
        switch_sizes = switch.size(data, passive, plan, r1)
        sources = switch_sources(data, passive, switch_sizes, "tt", swapped, known)

        def drawn(trial):
            return wiring(trial, switch_sizes, top)

        start = polyfilter.with_width(passive, polyfilter.WIDTH_MIN_UM, side, r1, r2)
        filter_sizes = polyfilter.FilterSizes(order, ratio_1, ratio_2, least, capacitance, r1, r2,
                                              start, drawn(start), passive, if_hz,
                                              {corner.name: switch_sizes.source_at(corner.name)
                                               for corner in CORNERS}, factors)
        fitted, tried = resistor_width(passive, filter_sizes, sources, draws, drawn)
        filter_sizes = replace(filter_sizes, geometry=fitted, allowance=drawn(fitted))
        if fitted == geometry:
            break
        geometry = fitted
    else:
        raise DesignError(f"the resistor geometry does not settle in {GEOMETRY_PASSES} passes")
    rejections = polyfilter.mismatch_rejections(filter_sizes, sources, draws)
    faults = polyfilter.faulted_rejections(filter_sizes)
    return switch_sizes, filter_sizes, tried, rejections, faults


def pick_order(results):
    """Largest least rejection; among equal minima the order with the deeper worst fault."""
    least = {order: result[1].least_ideal_db for order, result in results.items()}
    best_order, best = polyfilter.worst(least)
    equal = {order: polyfilter.worst_fault(results[order][4])[2]
             for order, value in least.items() if best - value <= polyfilter.EQUAL_MINIMUM_DB}
    if len(equal) > 1:
        return polyfilter.worst(equal, largest=False)[0]
    return best_order


# ==============================================================================
# Whole design
# ==============================================================================
def size(data, passive, plan):
    """The design of a plan, its wiring taken from the cells and the top cell drawn at its sizes."""
    draws = polyfilter.normal_draws()
    top = top_sizes(passive, plan)
    results = {}
    for order in polyfilter.ORDERS:
        try:
            results[order] = size_order(data, passive, plan, order, draws, top)
        except (polyfilter.FilterError, DesignError, switch.SizingError, floorplan.FloorplanError) as error:
            results[order] = error
    errors = {order: result for order, result in results.items() if isinstance(result, Exception)}
    results = {order: result for order, result in results.items() if not isinstance(result, Exception)}
    if not results:
        raise DesignError("; ".join(f"{order}: {error}" for order, error in errors.items()))
    order = pick_order(results)
    switch_sizes, filter_sizes, tried, rejections, faults = results[order]

    design = Design(plan, switch_sizes, filter_sizes, tried, polyfilter.compared_samples(rejections), rejections,
                    faults, top=top)
    for other, result in results.items():
        design.orders[other] = {
            "least_ideal_db": result[1].least_ideal_db,
            "worst_fault_db": polyfilter.worst_fault(result[4])[2],
            "r1_ohm":         result[1].r1_ohm,
        }
    for other, error in errors.items():
        design.orders[other] = {"error": str(error)}
    returns(design, passive)
    return design


def return_length(passive):
    """DC return of at least 20 times the RF source at every corner."""
    target = RETURN_OVER_SOURCE * switch.RF_SOURCE_OHM
    return max(passive.rppd_length(target, RETURN_WIDTH_UM, corner.name) for corner in CORNERS)


def top_sizes(passive, plan):
    """Returns, dummy loads and Q order, which the top cell draws around the mixers and the filter."""
    return floorplan.TopSizes(RETURN_WIDTH_UM, return_length(passive), passive.cmim_square_side(polyfilter.IF_LOAD_F),
                              plan.lo_side == "high")


def returns(design, passive):
    """DC returns and dummy loads of the design."""
    design.return_length_um = return_length(passive)
    design.return_ohm = {corner.name: passive.rppd_resistance(RETURN_WIDTH_UM, design.return_length_um, corner.name)
                         for corner in CORNERS}
    design.dummy_side_um = passive.cmim_square_side(polyfilter.IF_LOAD_F)


# ==============================================================================
# Predictions
# ==============================================================================
def rejection_per_corner(design):
    return {corner.name: polyphase.image_rejection_db(polyfilter.element_values(design.filter, corner.name),
                                                      design.filter.if_hz)
            for corner in CORNERS}


def gain_loss_per_corner(design, parasitic=None):
    """Loss behind the switch at each corner, with the drawn wiring unless another allowance is given."""
    filter_sizes = design.filter
    if parasitic is None:
        parasitic = filter_sizes.parasitic
    return polyfilter.gain_loss_db(filter_sizes.if_hz, filter_sizes.ratio_1, filter_sizes.ratio_2,
                                   filter_sizes.capacitance_f, filter_sizes.factors, parasitic,
                                   source=filter_sizes.source_ohm)



def ring_figures_per_corner(design, data):
    """Conversion gain and image rejection of both rings under the sine LO through the filter."""
    figures = {}
    for corner in CORNERS:
        wave = switch.swing(data, corner, design.switch.ratio[corner.name])
        conductance = data.conductance_per_um(corner.name, wave) * design.switch.width_um
        values = polyfilter.element_values(design.filter, corner.name)
        figures[corner.name] = ring.conversion(values, conductance, design.filter.if_hz, float(design.plan.lo_hz),
                                               design.plan.lo_side, design.swapped, switch.RF_SOURCE_OHM,
                                               design.return_ohm[corner.name], polyfilter.IF_LOAD_F)
    return figures


def sequence_rejection(design, q_order):
    """Image rejection with the Q outputs straight or swapped, for the plan's LO side."""
    wanted = polyphase.WANTED if design.plan.lo_side == "low" else polyphase.IMAGE
    if q_order == "swapped":
        wanted = -wanted
    values = polyfilter.element_values(design.filter, "tt")
    gain = polyphase.sequence_gain(values, design.filter.if_hz, wanted)
    leak = polyphase.sequence_gain(values, design.filter.if_hz, -wanted)
    return 20.0 * math.log10(abs(gain) / abs(leak))


def fault_at_tt(design, data, passive, resistor):
    """Faulted figure at tt and its worst of the 40 samples set beside signoff."""
    index = polyphase.RESISTORS.index(resistor)
    scale = polyfilter.fault_scale(index)
    nominal = design.faults[resistor]["tt"]
    samples = mismatch_run(data, passive, design.filter, design.switch, design.swapped,
                           polyfilter.compared_samples(polyfilter.normal_draws()), resistor_fault=scale)
    return nominal, float(samples.min())


def area(design):
    """Drawn device area with keep-outs."""
    switch_sizes, geometry = design.switch, design.filter.geometry
    pitch = switch_sizes.length_um + 0.38
    core = (switch_sizes.fingers - 1) * pitch + switch_sizes.length_um + 0.68
    switches = 8 * (core + SWITCH_FRAME_UM[0]) * (switch_sizes.finger_width_um + SWITCH_FRAME_UM[1])

    def cmim(side, count=1):
        return count * (side + 2 * CMIM_KEEPOUT_UM) ** 2

    def rppd(width, length, count=1):
        return count * (width + RPPD_FRAME_UM[0]) * (length + RPPD_FRAME_UM[1])

    devices = (switches
               + cmim(switch_sizes.coupling_side_um, 8 * switch_sizes.coupling_count)
               + rppd(switch.BIAS_WIDTH_UM, switch_sizes.bias_length_um, 8)
               + cmim(geometry.cap_side_um, 8)
               + rppd(geometry.width_um, geometry.r1_length_um, 4)
               + rppd(geometry.width_um, geometry.r2_length_um, 4)
               + rppd(RETURN_WIDTH_UM, design.return_length_um, 2)
               + cmim(design.dummy_side_um, 2))
    return devices
