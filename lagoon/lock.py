# ------------------------------------------------------------------------------
# lock.py    Event model of the loop and lock figures
# ------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

import numpy

RESET_DELAY_S    = 300e-12
RUN_S            = 20e-6
START_BELOW      = 0.03
WINDOW_S         = 2e-6
LOCK_LIMIT       = 1e-3
ROOT_TOLERANCE_S = 1e-21
ROOT_PASSES      = 60


class LockError(Exception):
    pass


# ==============================================================================
# Event model
# ==============================================================================
@dataclass
class Run:
    """Divider edges of one run and the filter state of every segment between events."""
    edges_s: list
    run_s: float
    reference_hz: float
    division: int
    vdd_v: float
    kvco_hz_per_v: float
    lo_hz: float
    r_ohm: float
    c1_f: float
    c2_f: float
    starts_s: numpy.ndarray
    charges_c: numpy.ndarray
    differences_v: numpy.ndarray
    currents_a: numpy.ndarray
    phases: numpy.ndarray

    @property
    def settled_vctrl_v(self):
        """Mean VCTRL over the last 2 us, from the exact VCO phase."""
        start, end = self.run_s - WINDOW_S, self.run_s
        cycles = phase_at(self, numpy.array([start, end]))
        frequency = (cycles[1] - cycles[0]) / (end - start)
        return self.vdd_v / 2.0 + (frequency - self.lo_hz) / self.kvco_hz_per_v


def _number(name, value, least=-math.inf, strict=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)):
        raise LockError(f"event model: {name} of {value!r} is not a finite number")
    if value < least or (strict and value == least):
        raise LockError(f"event model: {name} of {value!r} is out of range")
    return float(value)


def _integral(r_ohm, c1_f, c2_f, charge, difference, current, elapsed):
    """Integral of VCTRL over the elapsed time of a segment."""
    total = c1_f + c2_f
    tau = r_ohm * c1_f * c2_f / total
    target = current * r_ohm * c1_f / total
    return ((charge + c1_f * target) * elapsed + 0.5 * current * elapsed ** 2
            + c1_f * (difference - target) * tau * (1.0 - numpy.exp(-elapsed / tau))) / total


def simulate(r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, lo_hz, vdd_v, up_a, down_a,
             start_below=START_BELOW, run_s=RUN_S, reset_s=RESET_DELAY_S, net_charge_c=0.0):
    """Lock transient of the loop from a VCO start_below under the LO, with exact divider edges.

    net_charge_c is the charge that the pump adds to the filter in each cycle
    at zero phase error, spread over the reset pulse while both sides are on."""
    r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, lo_hz, vdd_v, run_s, reset_s = (
        _number(name, value, 0.0, strict=True) for name, value in (
            ("R", r_ohm), ("C1", c1_f), ("C2", c2_f), ("VCO gain", kvco_hz_per_v), ("division", division),
            ("reference", reference_hz), ("LO", lo_hz), ("vdd", vdd_v), ("run", run_s),
            ("reset delay", reset_s)))
    up_a, down_a = (_number(name, value, 0.0) for name, value in (("UP current", up_a), ("DN current", down_a)))
    start_below = _number("start offset", start_below)
    overlap_a = _number("net charge per cycle", net_charge_c) / reset_s

    # Filter and VCO constants
    total = c1_f + c2_f
    tau = r_ohm * c1_f * c2_f / total
    share = r_ohm * c1_f / total
    offset = lo_hz - kvco_hz_per_v * vdd_v / 2.0
    slope = kvco_hz_per_v / total
    period = 1.0 / reference_hz

    # State at the start, phase in VCO cycles since the last divider edge
    charge = total * (vdd_v / 2.0 - start_below * lo_hz / kvco_hz_per_v)
    difference = 0.0
    phase = 0.0
    cycles = 0.0
    time = 0.0
    up = down = False
    reset_at = math.inf
    reference_count = 1
    edges = []
    starts, charges, differences, currents, phases = [], [], [], [], []

    # The segment's closed form is written out here in scalars, because this loop
    # runs about three times per reference cycle. phase_at holds the same form.
    while time < run_s:
        current = (up_a if up else 0.0) - (down_a if down else 0.0) + (overlap_a if up and down else 0.0)
        target = current * share
        excess = difference - target
        linear = offset + slope * (charge + c1_f * target)
        curve = 0.5 * slope * current
        swing = slope * c1_f * excess * tau
        starts.append(time)
        charges.append(charge)
        differences.append(difference)
        currents.append(current)
        phases.append(cycles + phase)

        if linear + slope * c1_f * excess <= 0.0:
            raise LockError(f"event model: the VCO stops at {time * 1e6:.3f} us")

        # Divider edge before the next known event
        next_reference = reference_count * period
        known = min(next_reference, reset_at, run_s)
        step = known - time
        reach = phase + linear * step + curve * step * step + swing * (1.0 - math.exp(-step / tau))
        divider = reach >= division

        # Newton steps kept inside the bracket
        if divider:
            low, high = 0.0, step
            guess = min(step, (division - phase) / (linear + slope * c1_f * excess))
            for _ in range(ROOT_PASSES):
                decay = math.exp(-guess / tau)
                error = phase + linear * guess + curve * guess * guess + swing * (1.0 - decay) - division
                if error < 0.0:
                    low = guess
                else:
                    high = guess
                rate = linear + 2.0 * curve * guess + swing * decay / tau
                update = guess - error / rate if rate > 0.0 else 0.5 * (low + high)
                if not low < update < high:
                    update = 0.5 * (low + high)
                if abs(update - guess) < ROOT_TOLERANCE_S:
                    guess = update
                    break
                guess = update
            step = guess

        # Advance the filter and the VCO
        decay = math.exp(-step / tau)
        charge += current * step
        difference = target + excess * decay
        time = time + step if divider else known

        # Phase detector
        if divider:
            edges.append(time)
            cycles += division
            phase = 0.0
            down = True
            if up and reset_at == math.inf:
                reset_at = time + reset_s
        else:
            phase += linear * step + curve * step * step + swing * (1.0 - decay)
            if time == reset_at:
                up = down = False
                reset_at = math.inf
            if time == next_reference:
                reference_count += 1
                up = True
                if down and reset_at == math.inf:
                    reset_at = time + reset_s

    return Run(edges, run_s, reference_hz, division, vdd_v, kvco_hz_per_v, lo_hz, r_ohm, c1_f, c2_f,
               numpy.array(starts), numpy.array(charges), numpy.array(differences), numpy.array(currents),
               numpy.array(phases))


def _segments(run, times_s, caller, side):
    """Times, the segment that holds each and the time elapsed in it."""
    times = numpy.asarray(times_s, dtype=float)
    if times.size == 0 or not numpy.all(numpy.isfinite(times)):
        raise LockError(f"{caller}: times must be a non-empty list of numbers")
    if times.min() < 0.0 or times.max() > run.run_s:
        raise LockError(f"{caller}: times must lie within the run of {run.run_s * 1e6:g} us")
    index = numpy.maximum(numpy.searchsorted(run.starts_s, times, side=side) - 1, 0)
    return times, index, times - run.starts_s[index]


def phase_at(run, times_s):
    """VCO phase in cycles at each time, from the closed form of its segment."""
    # A time on an event takes the closed form of the segment that ends there
    times, index, elapsed = _segments(run, times_s, "phase_at", "left")
    integral = _integral(run.r_ohm, run.c1_f, run.c2_f, run.charges_c[index], run.differences_v[index],
                         run.currents_a[index], elapsed)
    offset = run.lo_hz - run.kvco_hz_per_v * run.vdd_v / 2.0
    return run.phases[index] + offset * elapsed + run.kvco_hz_per_v * integral


def vctrl_at(run, times_s):
    """VCTRL at each time, from the closed form of its segment."""
    times, index, elapsed = _segments(run, times_s, "vctrl_at", "right")
    total = run.c1_f + run.c2_f
    tau = run.r_ohm * run.c1_f * run.c2_f / total
    current = run.currents_a[index]
    target = current * run.r_ohm * run.c1_f / total
    return (run.charges_c[index] + run.c1_f * target + current * elapsed
            + run.c1_f * (run.differences_v[index] - target) * numpy.exp(-elapsed / tau)) / total


def static_offset_ps(run, window_s=WINDOW_S):
    """Mean time of the divider edges after their reference edges over the last window."""
    edges = _window(_edges(run.edges_s), run.run_s, window_s)
    period = 1.0 / run.reference_hz
    return float(numpy.mean(edges - numpy.round(edges / period) * period)) * 1e12


# ==============================================================================
# Reference spur
# ==============================================================================
SPUR_POINTS_PERIOD = 16


def spur_amplitude(time_s, vctrl, reference_hz, window_s=WINDOW_S):
    """Amplitude of VCTRL at the reference over the whole reference periods that end the record inside the window.

    VCTRL is taken as linear between the points, and its product with the
    complex exponential is integrated exactly segment by segment, so uneven
    time points need no resampling."""
    time, vctrl = _samples(time_s, vctrl)
    reference = _reference(reference_hz)
    end = float(time[-1])
    if end - time[0] < window_s * (1 - 1e-9):
        raise LockError(f"the record covers {(end - time[0]) * 1e6:.4g} us, less than the "
                        f"{window_s * 1e6:g} us spur window")
    periods = math.floor(window_s * reference * (1 + 1e-9))
    if periods < 1:
        raise LockError(f"the {window_s * 1e6:g} us spur window holds no whole reference period")
    start = end - periods / reference

    # Window with its first point interpolated
    inside = time > start
    times = numpy.concatenate([[start], time[inside]])
    values = numpy.concatenate([[numpy.interp(start, time, vctrl)], vctrl[inside]])
    steps = numpy.diff(times)
    if steps.max() > 1.0 / (SPUR_POINTS_PERIOD * reference):
        raise LockError(f"a time step of {steps.max() * 1e12:.4g} ps in the spur window is longer than "
                        f"1/{SPUR_POINTS_PERIOD} of the reference period")

    # Exact integrals of the linear segments
    span = times[-1] - times[0]
    values = values - numpy.sum(steps * (values[:-1] + values[1:]) / 2.0) / span
    omega = 2.0 * math.pi * reference
    turns = numpy.exp(-1j * omega * (times - start))
    slopes = numpy.diff(values) / steps
    turn_changes = -2j * numpy.sin(omega * steps / 2.0) * numpy.exp(-1j * omega * steps / 2.0) * turns[:-1]
    integral = (1j * (values[-1] * turns[-1] - values[0] * turns[0]) / omega
                + numpy.sum(slopes * turn_changes) / omega ** 2)
    return 2.0 * abs(integral) / span


def spur_dbc(amplitude_v, kvco_hz_per_v, reference_hz):
    """Narrowband FM sideband at the reference offset, 20 log10(Kvco A / (2 f_ref))."""
    amplitude = _number("ripple amplitude", amplitude_v, 0.0, strict=True)
    kvco = _number("VCO gain", kvco_hz_per_v, 0.0, strict=True)
    return 20.0 * math.log10(kvco * amplitude / (2.0 * _reference(reference_hz)))


# The model's pump pulses last 0.1 to 0.3 ns, so VCTRL is taken on a 20 ps
# grid at 50 MHz and at every event, where its slope changes.
MODEL_POINTS_PERIOD = 1000


def predicted_spur_dbc(run, window_s=WINDOW_S):
    """Reference spur of an event-model run, from VCTRL over the last whole periods."""
    start = run.run_s - window_s
    grid = numpy.linspace(start, run.run_s, math.ceil(window_s * run.reference_hz) * MODEL_POINTS_PERIOD + 1)
    events = run.starts_s[(run.starts_s > start) & (run.starts_s < run.run_s)]
    time = numpy.unique(numpy.concatenate([grid, events]))
    return spur_dbc(spur_amplitude(time, vctrl_at(run, time), run.reference_hz, window_s), run.kvco_hz_per_v,
                    run.reference_hz)


def _samples(time_s, values):
    try:
        time = numpy.asarray(time_s, dtype=float)
        value = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LockError("the record is not made of numbers") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise LockError("the record is not one time and one value column of at least two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise LockError("the record holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0.0):
        raise LockError("the record's time does not rise")
    return time, value


# ==============================================================================
# Input checks
# ==============================================================================
def _reference(reference_hz):
    if not (isinstance(reference_hz, (int, float)) and math.isfinite(reference_hz) and reference_hz > 0):
        raise LockError(f"reference of {reference_hz!r} is not a positive frequency")
    return float(reference_hz)


def _edges(edges_s):
    if edges_s is None:
        raise LockError("no divider edges given")
    try:
        edges = numpy.asarray(edges_s, dtype=float)
    except (TypeError, ValueError):
        raise LockError("divider edges are not a list of numbers") from None
    if edges.ndim != 1:
        raise LockError("divider edges are not a flat list of times")
    if edges.size < 2:
        raise LockError(f"{edges.size} divider edges given, at least 2 needed")
    if not numpy.all(numpy.isfinite(edges)):
        raise LockError("divider edges hold a value that is not a finite time")
    if numpy.any(numpy.diff(edges) <= 0.0):
        raise LockError("divider edges are not strictly increasing")
    return edges


def _window(edges, end_s, window_s):
    if not (isinstance(window_s, numbers.Real) and 0.0 < window_s < math.inf):
        raise LockError(f"window of {window_s!r} is not a positive time")
    if end_s is None:
        end = edges[-1]
    elif isinstance(end_s, numbers.Real) and math.isfinite(end_s):
        end = float(end_s)
    else:
        raise LockError(f"run end of {end_s!r} is not a finite time")
    if end < edges[-1]:
        raise LockError(f"run end of {end_s!r} lies before the last divider edge")
    start = end - window_s
    if edges[0] > start:
        raise LockError(f"divider edges start at {edges[0] * 1e6:.3f} us, inside the last "
                        f"{window_s * 1e6:g} us window")
    inside = edges[edges >= start]
    if inside.size < 2:
        raise LockError(f"{inside.size} divider edges in the last {window_s * 1e6:g} us, at least 2 needed")
    return inside


# ==============================================================================
# Lock figures
# ==============================================================================
def cycle_errors(edges_s, reference_hz):
    """Edge times and per-cycle divided frequency error f / f_ref - 1 of each cycle ending there."""
    edges = _edges(edges_s)
    reference = _reference(reference_hz)
    return edges[1:], 1.0 / (numpy.diff(edges) * reference) - 1.0


def lock_time_us(edges_s, reference_hz, limit=LOCK_LIMIT):
    """Last edge time whose cycle error exceeds the limit, or the first edge if none does."""
    times, errors = cycle_errors(edges_s, reference_hz)
    outside = numpy.flatnonzero(numpy.abs(errors) > limit)
    if outside.size == 0:
        return float(_edges(edges_s)[0]) * 1e6
    return float(times[outside[-1]]) * 1e6


def freq_error_ppm(edges_s, reference_hz, end_s=None, window_s=WINDOW_S):
    """Magnitude of the mean divided frequency error between the first and last edges of the window."""
    reference = _reference(reference_hz)
    inside = _window(_edges(edges_s), end_s, window_s)
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return abs(frequency / reference - 1.0) * 1e6


def worst_error_pct(edges_s, reference_hz, end_s=None, window_s=WINDOW_S):
    """Largest per-cycle error magnitude over the cycles inside the window, in per cent."""
    reference = _reference(reference_hz)
    inside = _window(_edges(edges_s), end_s, window_s)
    errors = 1.0 / (numpy.diff(inside) * reference) - 1.0
    return float(numpy.max(numpy.abs(errors))) * 100.0


# ==============================================================================
# Edges from a sampled divided phase
# ==============================================================================
def _waveform(time_s, divided_phase):
    if time_s is None or divided_phase is None:
        raise LockError("no phase waveform given")
    try:
        time = numpy.asarray(time_s, dtype=float)
        phase = numpy.asarray(divided_phase, dtype=float)
    except (TypeError, ValueError):
        raise LockError("phase waveform is not made of numbers") from None
    if time.ndim != 1 or time.shape != phase.shape:
        raise LockError("time and phase are not flat lists of one length")
    if time.size < 2:
        raise LockError(f"{time.size} waveform points given, at least 2 needed")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(phase))):
        raise LockError("phase waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0.0):
        raise LockError("waveform time is not strictly increasing")
    if numpy.any(numpy.diff(phase) < 0.0):
        raise LockError("divided phase falls, so it is not a divider phase")
    return time, phase


def _crossings(phase):
    """Whole cycles passed after the first point, and the point at or after each."""
    wholes = numpy.arange(math.floor(phase[0]) + 1, math.floor(phase[-1]) + 1, dtype=float)
    if wholes.size == 0:
        raise LockError("divided phase crosses no whole cycle")
    return wholes, numpy.searchsorted(phase, wholes, side="left")


def edges_interpolated(time_s, divided_phase):
    """Divider edges, linear in phase between the two points around each whole cycle."""
    time, phase = _waveform(time_s, divided_phase)
    wholes, after = _crossings(phase)
    before = after - 1
    fraction = (wholes - phase[before]) / (phase[after] - phase[before])
    return time[before] + fraction * (time[after] - time[before])


def edges_nearest(time_s, divided_phase):
    """Divider edges at the point nearest in phase to each whole cycle."""
    time, phase = _waveform(time_s, divided_phase)
    wholes, after = _crossings(phase)
    before = after - 1
    nearer = numpy.where(wholes - phase[before] < phase[after] - wholes, before, after)
    return time[nearer]
