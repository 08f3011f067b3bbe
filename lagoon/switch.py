# ------------------------------------------------------------------------------
# switch.py    Ring mixer switch, coupling and bias sizing
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy

from . import devices
from .corners import CORNERS

# ==============================================================================
# Design rules and conditions
# ==============================================================================
RF_SOURCE_OHM          = 100.0
IF_LOAD_F              = 50e-15
FILTER_CAP_OVER_LOAD   = 10.0
SOURCE_OVER_R1         = 0.1
COUPLING_OVER_GATE     = 10.0
BIAS_CORNER_BELOW_LO   = 10.0
GATE_WIRING_F          = 5e-15
LO_PEAK_OF_VDD         = 0.5
THETA_POINTS           = 720
MAX_FINGERS            = 64

# The gate swings over 0 to vdd at this bias, the highest that keeps the thin
# oxide inside the supply range with the LO at vdd/2 peak.
VG_FRACTION            = 0.5

# The bias corner is placed twice as far below the LO as the rule asks, which
# covers the rppd and cap_cmim corner spread.
BIAS_CORNER_TARGET     = 20.0
BIAS_WIDTH_UM          = 0.5
RPPD_TC1               = 170e-6
RPPD_SCALE             = {"tt": 1.0, "ss": 1.1, "ff": 0.9}


class SizingError(Exception):
    pass


# ==============================================================================
# Equations
# ==============================================================================
def first_resistor(if_hz):
    """R1 and C1 of the first filter stage, with its pole at the IF."""
    capacitance = FILTER_CAP_OVER_LOAD * IF_LOAD_F
    return 1.0 / (2.0 * math.pi * if_hz * capacitance), capacitance


def gate_waveform(vg, amplitude, points=THETA_POINTS):
    theta = numpy.linspace(0.0, 2.0 * math.pi, points, endpoint=False)
    return vg + amplitude * numpy.cos(theta)


def effective_resistance(conductance_per_um, width_um):
    """R_eff = 1 / mean(g) over one LO period, g sampled evenly in phase."""
    mean = float(numpy.mean(conductance_per_um)) * width_um
    if mean <= 0.0:
        raise SizingError("the switch never conducts over the LO period")
    return 1.0 / mean


def divider_ratio(coupling_f, gate_f, wiring_f, bias_ohm, frequency_hz):
    """LO pin to gate: coupling capacitor against gate, wiring and bias resistor."""
    omega = 2.0 * math.pi * frequency_hz
    return abs(1j * omega * coupling_f / (1j * omega * (coupling_f + gate_f + wiring_f) + 1.0 / bias_ohm))


def bias_corner_hz(bias_ohm, capacitance_f):
    return 1.0 / (2.0 * math.pi * bias_ohm * capacitance_f)


def worst(values, largest=True):
    """Name and value of the largest (or least) entry."""
    if not values:
        raise SizingError("nothing to pick a worst case from")
    pick = max if largest else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def rppd_scale(corner):
    return RPPD_SCALE[corner.name] * (1.0 + RPPD_TC1 * (corner.temp - 27.0))


# ==============================================================================
# Sizing
# ==============================================================================
@dataclass
class SwitchSizes:
    fingers: int
    finger_width_um: float
    length_um: float
    coupling_side_um: float
    coupling_f: float
    bias_length_um: float
    bias_ohm: float
    r1_ohm: float
    c1_f: float
    vg_fraction: float = VG_FRACTION
    gate_max_f: dict = field(default_factory=dict)
    gate_min_f: dict = field(default_factory=dict)
    ratio: dict = field(default_factory=dict)
    r_eff_ohm: dict = field(default_factory=dict)
    bias_corner: dict = field(default_factory=dict)

    @property
    def width_um(self):
        return round(self.fingers * self.finger_width_um, 4)

    @property
    def worst_corner(self):
        return worst(self.r_eff_ohm)

    @property
    def source_ohm(self):
        return self.worst_corner[1] + RF_SOURCE_OHM / 2.0


def swing(data, corner, ratio):
    vdd = data.vdd[corner.name]
    return gate_waveform(VG_FRACTION * vdd, ratio * LO_PEAK_OF_VDD * vdd)


def evaluate(data, plan, fingers):
    lo_hz = float(plan.lo_hz)
    r1, c1 = first_resistor(float(plan.if_hz))
    width = fingers * data.finger_width_um

    gate_max, gate_min = {}, {}
    for corner in CORNERS:
        capacitance = data.capacitance_per_um(corner.name, swing(data, corner, 1.0)) * width
        gate_max[corner.name] = float(capacitance.max())
        gate_min[corner.name] = float(capacitance.min())

    side = devices.cmim_square_side(COUPLING_OVER_GATE * worst(gate_max)[1])
    coupling = devices.cmim_capacitance(side, side)

    smallest = worst({name: coupling * devices.CMIM_SCALE[name] + gate_min[name] for name in gate_min},
                     largest=False)[1]
    bias_target = 1.0 / (2.0 * math.pi * (lo_hz / BIAS_CORNER_TARGET) * smallest)
    bias_length = devices.rppd_length(bias_target, BIAS_WIDTH_UM)
    bias = devices.rppd_resistance(BIAS_WIDTH_UM, bias_length)

    sizes = SwitchSizes(fingers, data.finger_width_um, data.length_um, side, coupling,
                        bias_length, bias, r1, c1, VG_FRACTION, gate_max, gate_min)
    for corner in CORNERS:
        name = corner.name
        coupling_here = coupling * devices.CMIM_SCALE[name]
        bias_here = bias * rppd_scale(corner)
        sizes.bias_corner[name] = bias_corner_hz(bias_here, coupling_here + gate_min[name])
        sizes.ratio[name] = divider_ratio(coupling_here, gate_max[name], GATE_WIRING_F, bias_here, lo_hz)
        conductance = data.conductance_per_um(name, swing(data, corner, sizes.ratio[name]))
        sizes.r_eff_ohm[name] = effective_resistance(conductance, width)
    return sizes


def size(data, plan):
    r1, _ = first_resistor(float(plan.if_hz))
    budget = SOURCE_OVER_R1 * r1 - RF_SOURCE_OHM / 2.0
    for fingers in range(1, MAX_FINGERS + 1):
        try:
            sizes = evaluate(data, plan, fingers)
        except devices.DeviceDataError as error:
            raise SizingError(f"IF {float(plan.if_hz) / 1e6:g} MHz allows an R_eff of {budget:.1f} ohm at most, "
                              f"and at {fingers} fingers {error}") from None
        if sizes.source_ohm <= SOURCE_OVER_R1 * sizes.r1_ohm:
            break
    else:
        raise SizingError(f"IF {float(plan.if_hz) / 1e6:g} MHz allows an R_eff of {budget:.1f} ohm at most, "
                          f"which no switch of up to {MAX_FINGERS} fingers meets")

    limit = float(plan.lo_hz) / BIAS_CORNER_BELOW_LO
    name, corner_hz = worst(sizes.bias_corner)
    if corner_hz > limit:
        raise SizingError(f"bias corner {corner_hz / 1e6:.0f} MHz at {name} is not ten times below the LO")
    return sizes
