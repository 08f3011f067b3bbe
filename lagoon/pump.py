# ------------------------------------------------------------------------------
# pump.py    Charge pump sizing and current predictions
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import devices, stacks
from .corners import CORNERS

# ==============================================================================
# Design rules and conditions
# ==============================================================================
CURRENT_MIN_A        = 10e-6
CURRENT_MAX_A        = 100e-6
MISMATCH_TARGET_PCT  = 1.5
LEAKAGE_TARGET       = 1e-3
MISMATCH_SAMPLES     = 40
MISMATCH_SEED        = 20261

# ==============================================================================
# Dump follower: width per ampere of pump current and length of each group
# ==============================================================================
# Both input pairs sum into one nMOS mirror, whose output drives a common
# source nMOS against a pMOS source on DUMP.  The bias devices are 1 um long
# against the pump's longer sources, so their widths were set from ngspice
# runs at every corner, not from the sources' ratio.
FOLLOWER = {
    "pair":        (0.4e6,  0.5),
    "ppair":       (0.8e6,  0.5),
    "ntail":       (0.3e6,  1.0),
    "ptail":       (0.45e6, 1.0),
    "outmirror":   (0.2e6,  1.0),
    "dumpmirror":  (0.2e6,  1.0),
    "load":        (0.2e6,  0.5),
    "nout":        (1.6e6,  0.5),
    "pout":        (3.4e6,  1.0),
}
FOLLOWER_COUNTS = {"pair": 2, "ppair": 2, "ntail": 1, "ptail": 1, "outmirror": 2, "dumpmirror": 2, "load": 2,
                   "nout": 1, "pout": 1}
# Miller capacitor from DRIVE to DUMP, a cap_cmim square.  Its side gives
# 60 degrees of phase margin at 10 uA; other pump currents were not run.
COMPENSATION_SIDE_UM = 16.0


class PumpError(Exception):
    pass


# ==============================================================================
# Stack data from lagoon characterise
# ==============================================================================
@dataclass(frozen=True)
class StackData:
    path: str
    current_a: float
    ratios: tuple
    lengths: tuple
    out_v: dict
    vdd: dict
    current: dict
    reference_v: dict
    sigma: dict
    leakage_a_per_um: dict
    bias_drop_v: dict
    cascode_ratio: dict
    cascode_length_um: float
    switch_length_um: float
    switch_um_per_a: float
    finger_max_um: float

    def index(self, ratio, length_um):
        for name, values, value in (("W/L", self.ratios, ratio), ("length", self.lengths, length_um)):
            if not any(abs(value - entry) <= 1e-9 * max(1.0, entry) for entry in values):
                raise devices.DeviceDataError(f"source {name} {value:g} is not a characterised stack "
                                              f"({', '.join(f'{entry:g}' for entry in values)})")
        return (min(range(len(self.ratios)), key=lambda i: abs(self.ratios[i] - ratio)),
                min(range(len(self.lengths)), key=lambda i: abs(self.lengths[i] - length_um)))

    def ratio_over(self, kind, corner, ratio, length_um, volts):
        """Stack output current over the characterised current, interpolated in OUT."""
        if corner not in self.out_v:
            raise devices.DeviceDataError(f"{self.path}: no charge pump data for corner {corner}")
        grid = self.out_v[corner]
        volts = numpy.asarray(volts, dtype=float)
        if volts.min() < grid[0] - 1e-9 or volts.max() > grid[-1] + 1e-9:
            raise devices.DeviceDataError(f"OUT of {volts.min():.3f} to {volts.max():.3f} V is outside the "
                                          f"characterised {grid[0]:.3f} to {grid[-1]:.3f} V at {corner}")
        i, j = self.index(ratio, length_um)
        return numpy.interp(volts, grid, self.current[corner][kind][i, j]) / self.current_a


def _array(reader, shape, *keys):
    values = numpy.array(reader.get(*keys), dtype=float)
    if values.shape != shape:
        raise devices.DeviceDataError(f"{reader.path}: {'.'.join(keys)} is not of shape {shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise devices.DeviceDataError(f"{reader.path}: {'.'.join(keys)} holds a value that is not finite")
    return values


def load_stack_data(path=devices.DATA):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError:
        raise devices.DeviceDataError(f"{path}: no device data; run lagoon characterise") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise devices.DeviceDataError(f"{path}: device data can't be read ({error})") from None
    reader = devices.Reader(raw, path)
    ratios = reader.increasing("charge_pump", "source_ratios")
    lengths = reader.increasing("charge_pump", "source_lengths_um")
    out_v, vdd, current, reference = {}, {}, {}, {}
    for corner in CORNERS:
        name = corner.name
        out_v[name] = numpy.array(reader.increasing("charge_pump", "corners", name, "out_v"))
        vdd[name] = reader.number("charge_pump", "corners", name, "vdd_v")
        shape = (len(ratios), len(lengths), out_v[name].size)
        current[name], reference[name] = {}, {}
        for kind in ("n", "p"):
            current[name][kind] = _array(reader, shape, "charge_pump", "corners", name, kind, "current_a")
            reference[name][kind] = _array(reader, shape, "charge_pump", "corners", name, kind, "reference_v")
            if numpy.any(current[name][kind] <= 0):
                raise devices.DeviceDataError(f"{path}: a charge pump stack current at {name} is not positive")
    sigma = {kind: _array(reader, (len(ratios), len(lengths)), "charge_pump", "mismatch", kind) for kind in ("n", "p")}
    return StackData(
        str(path), reader.number("charge_pump", "current_a"), ratios, lengths, out_v, vdd, current, reference,
        sigma,
        {kind: reader.number("charge_pump", "leakage", f"{kind}_a_per_um") for kind in ("n", "p")},
        {kind: reader.number("charge_pump", "bias_drop_v", kind) for kind in ("n", "p")},
        {kind: reader.number("charge_pump", "cascode_ratio", kind) for kind in ("n", "p")},
        reader.number("charge_pump", "cascode_length_um"),
        reader.number("charge_pump", "switch_length_um"),
        reader.number("charge_pump", "switch_um_per_a"),
        reader.number("charge_pump", "finger_max_um"))


# ==============================================================================
# Currents of one choice of source geometry
# ==============================================================================
@dataclass(frozen=True)
class Sources:
    """Source W/L and length of each type, at the characterised current density."""
    n_ratio: float
    n_length_um: float
    p_ratio: float
    p_length_um: float


def window(data, corner):
    vdd = data.vdd[corner]
    grid = data.out_v[corner]
    low, high = stacks.WINDOW
    return grid[(grid >= low * vdd - 1e-9) & (grid <= high * vdd + 1e-9)]


def currents(data, sources, corner, volts):
    """UP and DN current over the characterised current at OUT = volts.

    DN is the nMOS stack itself; UP is the pMOS stack's ratio times the nMOS leg
    that feeds its reference, whose drain sits at the pMOS reference node PCAS."""
    down = data.ratio_over("n", corner, sources.n_ratio, sources.n_length_um, volts)
    i, j = data.index(sources.p_ratio, sources.p_length_um)
    middle = data.out_v[corner].size // 2
    pcas = data.reference_v[corner]["p"][i, j, middle]
    leg = data.ratio_over("n", corner, sources.n_ratio, sources.n_length_um, pcas)
    up = leg * data.ratio_over("p", corner, sources.p_ratio, sources.p_length_um, volts)
    return up, down


def mismatch_pct(up, down):
    return 100.0 * numpy.abs(up - down) / ((up + down) / 2.0)


def systematic(data, sources):
    """Largest mismatch over the window, and icp error at vdd/2, at each corner."""
    mismatch, error = {}, {}
    for corner in CORNERS:
        name = corner.name
        up, down = currents(data, sources, name, window(data, name))
        mismatch[name] = float(mismatch_pct(up, down).max())
        up_mid, down_mid = currents(data, sources, name, data.vdd[name] / 2.0)
        error[name] = float(100.0 * abs((up_mid + down_mid) / 2.0 - 1.0))
    return mismatch, error


def normal_draws(count=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """Standard normal draws of MN1, MN3, MN5, MP1 and MP3 per sample."""
    return numpy.random.default_rng(seed).standard_normal((count, 5))


def device_sigmas(data, sources, current_a):
    """Relative current sigma of one source device of each type at the pump current.

    The pair sigma is characterised at the characterised current; each device
    carries half its variance, and the area grows with the pump current."""
    scale = math.sqrt(data.current_a / current_a)
    i, j = data.index(sources.n_ratio, sources.n_length_um)
    n_sigma = data.sigma["n"][i, j] / math.sqrt(2.0) * scale
    i, j = data.index(sources.p_ratio, sources.p_length_um)
    p_sigma = data.sigma["p"][i, j] / math.sqrt(2.0) * scale
    return n_sigma, p_sigma


def sample_errors(data, sources, current_a, draws):
    """Relative UP and DN errors of each mismatch sample."""
    n_sigma, p_sigma = device_sigmas(data, sources, current_a)
    n1, n3, n5 = (n_sigma * draws[:, column] for column in range(3))
    p1, p3 = (p_sigma * draws[:, column] for column in (3, 4))
    down = n3 - n1
    up = (1.0 + n5 - n1) * (1.0 + p3 - p1) - 1.0
    return up, down


def random_worst_pct(data, sources, current_a, draws):
    """Worst of the samples of the mismatch that the devices alone add."""
    up, down = sample_errors(data, sources, current_a, draws)
    return float(100.0 * numpy.max(numpy.abs(up - down)))


def samples_pct(data, sources, current_a, draws, corner="tt"):
    """mismatch_pct of every sample at a corner, systematic error included."""
    volts = window(data, corner)
    up, down = currents(data, sources, corner, volts)
    up_error, down_error = sample_errors(data, sources, current_a, draws)
    return numpy.array([mismatch_pct(up * (1.0 + a), down * (1.0 + b)).max()
                        for a, b in zip(up_error, down_error)])


# ==============================================================================
# Sizing
# ==============================================================================
@dataclass
class PumpSizes:
    current_a: float
    sources: Sources
    systematic_pct: dict
    icp_error_pct: dict
    random_worst_pct: float
    total_pct: float
    mismatch_samples_pct: numpy.ndarray
    leakage_fraction: float
    devices: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    capacitor: dict = field(default_factory=dict)
    searched: int = 0

    @property
    def mismatch_worst_pct(self):
        return float(self.mismatch_samples_pct.max())

    @property
    def gate_area_um2(self):
        return sum(entry["width_um"] * entry["length_um"] * entry["count"] for entry in self.devices.values())


def source_area(sources):
    """Source gate area at the characterised current: three nMOS and two pMOS."""
    return (3.0 * sources.n_ratio * sources.n_length_um ** 2
            + 2.0 * sources.p_ratio * sources.p_length_um ** 2)


def evaluate(data, sources, current_a, draws):
    """Corner-worst systematic mismatch plus the worst sample of the random part."""
    mismatch, error = systematic(data, sources)
    random = random_worst_pct(data, sources, current_a, draws)
    return max(mismatch.values()) + random, mismatch, error, random


def leakage_fraction(data, current_a):
    switch_um = data.switch_um_per_a * current_a
    return switch_um * (data.leakage_a_per_um["n"] + data.leakage_a_per_um["p"]) / current_a


def geometry(data, width_um, length_um):
    """Fingers of at most the characterised finger width, the finger on a 10 nm grid."""
    fingers = max(1, math.ceil(width_um / data.finger_max_um - 1e-9))
    finger = round(width_um / fingers, 2)
    return {"width_um": round(finger * fingers, 4), "length_um": length_um, "fingers": fingers}


def device_table(data, sources, current_a):
    scale = current_a / data.current_a
    table = {
        "nsrc":    geometry(data, sources.n_ratio * sources.n_length_um * scale, sources.n_length_um),
        "ncas":    geometry(data, data.cascode_ratio["n"] * data.cascode_length_um * scale, data.cascode_length_um),
        "psrc":    geometry(data, sources.p_ratio * sources.p_length_um * scale, sources.p_length_um),
        "pcas":    geometry(data, data.cascode_ratio["p"] * data.cascode_length_um * scale, data.cascode_length_um),
        "nswitch": geometry(data, data.switch_um_per_a * current_a, data.switch_length_um),
        "pswitch": geometry(data, data.switch_um_per_a * current_a, data.switch_length_um),
    }
    for name, (um_per_a, length_um) in FOLLOWER.items():
        table[name] = geometry(data, um_per_a * current_a, length_um)
    counts = dict(FOLLOWER_COUNTS, nsrc=3, ncas=3, psrc=2, pcas=2, nswitch=2, pswitch=2)
    for name, entry in table.items():
        entry["count"] = counts[name]
    return table


def bias_resistors(data, passive, current_a):
    resistors = {}
    for kind, name in (("n", "nbias"), ("p", "pbias")):
        ohm = data.bias_drop_v[kind] / current_a
        length = passive.rppd_length(ohm, stacks.BIAS_WIDTH_UM)
        resistors[name] = {"width_um": stacks.BIAS_WIDTH_UM, "length_um": length, "ohm": ohm,
                           "ohm_drawn": passive.rppd_resistance(stacks.BIAS_WIDTH_UM, length, "tt")}
    return resistors


def compensation(passive):
    side = COMPENSATION_SIDE_UM
    return {"width_um": side, "length_um": side, "f": passive.cmim_capacitance(side, side, "tt")}


def candidates(data):
    return [Sources(n_ratio, n_length, p_ratio, p_length)
            for n_ratio in data.ratios for n_length in data.lengths
            for p_ratio in data.ratios for p_length in data.lengths]


def size(data, passive, current_a, choices=None):
    """Smallest source area whose corner-worst systematic mismatch plus worst random sample holds the target."""
    if not CURRENT_MIN_A - 1e-15 <= current_a <= CURRENT_MAX_A + 1e-15:
        raise PumpError(f"pump current {current_a * 1e6:g} uA is outside 10 to 100 uA")
    leakage = leakage_fraction(data, current_a)
    if leakage > LEAKAGE_TARGET:
        raise PumpError(f"off leakage at ff and 125 C is {100 * leakage:.3f} % of the pump current, "
                        f"over {100 * LEAKAGE_TARGET:g} %")
    draws = normal_draws()
    best = None
    ordered = sorted(candidates(data) if choices is None else choices, key=source_area)
    for count, sources in enumerate(ordered, start=1):
        total, mismatch, error, random = evaluate(data, sources, current_a, draws)
        if best is None or total < best[0]:
            best = (total, sources)
        if total <= MISMATCH_TARGET_PCT:
            break
    else:
        raise PumpError(f"no source geometry keeps the corner-worst mismatch plus the worst of "
                        f"{len(draws)} samples within {MISMATCH_TARGET_PCT:g} % (best {best[0]:.2f} % at "
                        f"nMOS W/L {best[1].n_ratio:g} L {best[1].n_length_um:g} um, pMOS W/L {best[1].p_ratio:g} "
                        f"L {best[1].p_length_um:g} um)")
    sizes = PumpSizes(current_a, sources, mismatch, error, random, total,
                      samples_pct(data, sources, current_a, draws), leakage, searched=count)
    sizes.devices = device_table(data, sources, current_a)
    sizes.bias = bias_resistors(data, passive, current_a)
    sizes.capacitor = compensation(passive)
    return sizes
