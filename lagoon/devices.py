# ------------------------------------------------------------------------------
# devices.py    Kit device data and geometry formulas
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

DATA = Path(__file__).parent / "data" / "sg13g2.json"

# ==============================================================================
# Passive device constants of the kit models
# ==============================================================================
CMIM_AREA_F_PER_UM2  = 1.5e-15
CMIM_PERIM_F_PER_UM  = 0.04e-15
CMIM_SIDE_MIN_UM     = 2.0
CMIM_SIDE_MAX_UM     = 30.0
CMIM_SCALE           = {"tt": 1.0, "ss": 1.1, "ff": 0.9}

RPPD_SHEET_OHM       = 260.0
RPPD_HEAD_OHM_UM     = 70.0
RPPD_WIDTH_BIAS_UM   = 0.006
RPPD_WIDTH_MIN_UM    = 0.5
RPPD_LENGTH_MIN_UM   = 0.5


class DeviceDataError(Exception):
    pass


def cmim_capacitance(width_um, length_um):
    return (CMIM_AREA_F_PER_UM2 * width_um * length_um
            + CMIM_PERIM_F_PER_UM * 2.0 * (width_um + length_um))


def cmim_square_side(capacitance_f, step_um=0.1):
    """Smallest square cap_cmim, on a step grid, holding at least the capacitance."""
    steps = math.floor(math.sqrt(capacitance_f / CMIM_AREA_F_PER_UM2) / step_um)
    while cmim_capacitance(steps * step_um, steps * step_um) < capacitance_f * (1 - 1e-9):
        steps += 1
    side = max(CMIM_SIDE_MIN_UM, round(steps * step_um, 3))
    if side > CMIM_SIDE_MAX_UM:
        raise DeviceDataError(f"a cap_cmim of {capacitance_f * 1e15:.0f} fF needs a side of "
                              f"{side:.1f} um, over the {CMIM_SIDE_MAX_UM:.0f} um limit")
    return side


def rppd_resistance(width_um, length_um):
    """Straight rppd with bar 0: two heads and the body, as the kit symbol computes it."""
    return RPPD_HEAD_OHM_UM / width_um + RPPD_SHEET_OHM * length_um / (width_um + RPPD_WIDTH_BIAS_UM)


def rppd_length(resistance_ohm, width_um, step_um=0.1):
    body = resistance_ohm - RPPD_HEAD_OHM_UM / width_um
    length = body * (width_um + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM
    length = math.ceil(length / step_um - 1e-6) * step_um
    return round(max(RPPD_LENGTH_MIN_UM, length), 3)


# ==============================================================================
# Switch data from lagoon characterise
# ==============================================================================
@dataclass(frozen=True)
class SwitchData:
    vgs: numpy.ndarray
    conductance: dict
    capacitance: dict
    vdd: dict
    finger_width_um: float
    length_um: float

    def _lookup(self, table, corner, vgs):
        vgs = numpy.asarray(vgs, dtype=float)
        if corner not in table:
            raise DeviceDataError(f"no device data for corner {corner}")
        if vgs.min() < self.vgs[0] - 1e-9 or vgs.max() > self.vgs[-1] + 1e-9:
            raise DeviceDataError(f"gate voltage {vgs.min():.3f} to {vgs.max():.3f} V is "
                                  f"outside the characterised {self.vgs[0]} to {self.vgs[-1]} V")
        return numpy.interp(vgs, self.vgs, table[corner])

    def conductance_per_um(self, corner, vgs):
        return self._lookup(self.conductance, corner, vgs)

    def capacitance_per_um(self, corner, vgs):
        return self._lookup(self.capacitance, corner, vgs)


def load_switch_data(path=DATA):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
        vgs = numpy.array(raw["vgs_v"], dtype=float)
        conductance, capacitance, vdd = {}, {}, {}
        for name, corner in raw["corners"].items():
            conductance[name] = numpy.array(corner["conductance_s_per_um"], dtype=float)
            capacitance[name] = numpy.array(corner["gate_capacitance_f_per_um"], dtype=float)
            vdd[name] = float(corner["vdd_v"])
            if conductance[name].shape != vgs.shape or capacitance[name].shape != vgs.shape:
                raise DeviceDataError(f"{path}: corner {name} does not match the voltage grid")
        data = SwitchData(vgs, conductance, capacitance, vdd,
                          float(raw["finger_width_um"]), float(raw["length_um"]))
    except FileNotFoundError:
        raise DeviceDataError(f"{path}: no device data; run lagoon characterise") from None
    except (KeyError, TypeError, ValueError) as error:
        raise DeviceDataError(f"{path}: device data can't be read ({error})") from None
    if vgs.size < 2 or numpy.any(numpy.diff(vgs) <= 0):
        raise DeviceDataError(f"{path}: voltage grid is not increasing")
    for name in conductance:
        if not (numpy.all(numpy.isfinite(conductance[name])) and numpy.all(numpy.isfinite(capacitance[name]))):
            raise DeviceDataError(f"{path}: corner {name} holds a value that is not finite")
    return data
