# ------------------------------------------------------------------------------
# pll.py    Charge pump and loop filter sizing for one plan
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from . import devices, loop, pump, pumpcharge
from .corners import BY_NAME, CORNERS

# ==============================================================================
# Design rules and conditions
# ==============================================================================
# The filter capacitance grows with the pump current at a given loop, so the
# currents are tried from the least up and the first that serves is kept.
CURRENTS_A         = (10e-6, 12e-6, 15e-6, 20e-6, 25e-6, 30e-6, 40e-6, 50e-6, 60e-6, 80e-6, 100e-6)
# The loop is placed a little inside the margin target, so that the filter
# still holds it after R and the capacitors are rounded to drawn geometry.
DRAWING_GUARD_DEG  = 0.2
FILTER_R_WIDTH_UM  = 0.5
CAP_SIDE_MAX_UM    = 30.0
CAP_KEEPOUT_UM     = 1.2

# The corner factors of the loop search come from a long resistor and a large
# capacitor, where heads and edges weigh least; the drawn filter is then
# checked at its own values.
FACTOR_LENGTH_UM   = 100.0
FACTOR_SIDE_UM     = 20.0


class PllError(Exception):
    pass


@dataclass
class FilterGeometry:
    r_width_um: float
    r_length_um: float
    r_ohm: float
    c1_side_um: float
    c1_count: int
    c1_f: float
    c2_side_um: float
    c2_count: int
    c2_f: float

    @property
    def capacitor_area_um2(self):
        return self.c1_count * self.c1_side_um ** 2 + self.c2_count * self.c2_side_um ** 2

    @property
    def footprint_um2(self):
        return sum(count * (side + 2.0 * CAP_KEEPOUT_UM) ** 2
                   for count, side in ((self.c1_count, self.c1_side_um), (self.c2_count, self.c2_side_um)))


@dataclass
class PllDesign:
    plan: object
    pump: object
    loop: object
    geometry: FilterGeometry
    drawn: object
    tried: dict


def capacitor_array(passive, capacitance_f):
    """Fewest equal cap_cmim squares of at most 30 um that hold the capacitance at tt."""
    largest = passive.cmim_capacitance(CAP_SIDE_MAX_UM, CAP_SIDE_MAX_UM, "tt")
    count = max(1, math.ceil(capacitance_f / largest - 1e-9))
    side = passive.cmim_square_side(capacitance_f / count)
    return side, count, count * passive.cmim_capacitance(side, side, "tt")


def filter_geometry(passive, sizes):
    try:
        length = passive.rppd_length(sizes.r_ohm, FILTER_R_WIDTH_UM)
        c1_side, c1_count, c1 = capacitor_array(passive, sizes.c1_f)
        c2_side, c2_count, c2 = capacitor_array(passive, sizes.c2_f)
    except devices.DeviceDataError as error:
        raise PllError(f"loop filter can't be drawn: {error}") from None
    return FilterGeometry(FILTER_R_WIDTH_UM, length, passive.rppd_resistance(FILTER_R_WIDTH_UM, length, "tt"),
                          c1_side, c1_count, c1, c2_side, c2_count, c2)


def corner_values(stack_data, passive, pump_sizes, geometry):
    """Pump current at mid-window, R, C1 and C2 of the drawn filter at each corner."""
    values = {}
    for corner in CORNERS:
        up, down = pump.currents(stack_data, pump_sizes.sources, corner.name, corner.vdd / 2.0)
        icp = pump_sizes.current_a * (float(up) + float(down)) / 2.0
        values[corner.name] = (
            icp,
            passive.rppd_resistance(geometry.r_width_um, geometry.r_length_um, corner.name),
            geometry.c1_count * passive.cmim_capacitance(geometry.c1_side_um, geometry.c1_side_um, corner.name),
            geometry.c2_count * passive.cmim_capacitance(geometry.c2_side_um, geometry.c2_side_um, corner.name))
    return values


def corner_factors(stack_data, passive, pump_sizes):
    """Pump current, R and C of each corner over tt, on a long resistor and a large square."""
    geometry = FilterGeometry(FILTER_R_WIDTH_UM, FACTOR_LENGTH_UM, 0.0, FACTOR_SIDE_UM, 1, 0.0,
                              FACTOR_SIDE_UM, 1, 0.0)
    values = corner_values(stack_data, passive, pump_sizes, geometry)
    nominal = values["tt"]
    return tuple(tuple(value / reference for value, reference in zip(
        (icp, r, c1), (nominal[0], nominal[1], nominal[2]))) for icp, r, c1, _ in values.values())


def figures(placed, geometry, values=None):
    """Margins and predicted lock of the filter as drawn, with the placed loop's currents and plan."""
    return loop.figures(geometry.r_ohm, geometry.c1_f, geometry.c2_f, placed.crossover_hz,
                        geometry.c1_f / geometry.c2_f, placed.icp_a, placed.up_a, placed.down_a, placed.division,
                        placed.reference_hz, placed.lo_hz, placed.vdd_v, corner_values=values,
                        net_charge_c=placed.net_charge_c)


def net_charge(path=pumpcharge.DATA):
    """The pump's measured net charge per cycle at tt, per ampere of pump current."""
    try:
        measured_a, table = pumpcharge.load(path)
    except pumpcharge.PumpChargeError as error:
        raise PllError(str(error)) from None
    return table["tt"] / measured_a


def size(stack_data, passive, plan):
    """Least pump current whose pump and loop meet their targets; its filter as drawn."""
    vdd = BY_NAME["tt"].vdd
    charge_per_ampere = net_charge()
    tried = {}
    for current in CURRENTS_A:
        try:
            pump_sizes = pump.size(stack_data, passive, current)
            up, down = pump.currents(stack_data, pump_sizes.sources, "tt", vdd / 2.0)
            loop_sizes = loop.size_loop(current, int(plan.division), float(plan.reference_hz), float(plan.lo_hz),
                                        vdd, up_a=float(up) * current, down_a=float(down) * current,
                                        margin_min_deg=loop.MARGIN_MIN_DEG + DRAWING_GUARD_DEG,
                                        corners=corner_factors(stack_data, passive, pump_sizes),
                                        net_charge_c=charge_per_ampere * current)
            geometry = filter_geometry(passive, loop_sizes)
            drawn = figures(loop_sizes, geometry, corner_values(stack_data, passive, pump_sizes, geometry))
            missed = loop.holds(drawn)
            if missed:
                raise PllError(f"the drawn loop filter misses {missed}")
        except (pump.PumpError, loop.LoopError, PllError) as error:
            tried[current] = str(error)
            continue
        return PllDesign(plan, pump_sizes, loop_sizes, geometry, drawn, tried)
    first = tried[CURRENTS_A[0]]
    raise PllError(f"no pump current from 10 to 100 uA serves the loop; at 10 uA: {first}")
