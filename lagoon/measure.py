# ------------------------------------------------------------------------------
# measure.py    Bench figures from the saved runs
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy

from . import lock

MIN_POINTS       = 64
WHOLE_PERIODS    = 1e-6
SPAN_TOLERANCE   = 1e-3
OTHER_TONE_LIMIT = 1e-3


class MeasureError(Exception):
    pass


# ==============================================================================
# Waveforms
# ==============================================================================
def read_table(path, kind):
    """Numbers of a wrdata file, refused when missing, empty or not numeric."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such {kind} file")
    if not path.read_text(errors="replace").strip():
        raise MeasureError(f"{path}: the {kind} file is empty")
    try:
        return numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None


def read_frame(path, count, frame_hz):
    """Time and `count` waveforms of one whole frame from a wrdata file.

    wrdata writes a time column before every vector. The last point repeats the
    first one period later and is dropped."""
    path = Path(path)
    table = read_table(path, "waveform")
    if table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {table.shape[1]} columns, {2 * count} expected")
    if table.shape[0] < MIN_POINTS:
        raise MeasureError(f"{path}: {table.shape[0]} points, at least {MIN_POINTS} needed")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if any(not numpy.array_equal(table[:, 2 * index], time) for index in range(1, count)):
        raise MeasureError(f"{path}: the vectors do not share one time axis")
    steps = numpy.diff(time)
    if numpy.any(steps <= 0) or steps.max() - steps.min() > 1e-6 * steps.mean():
        raise MeasureError(f"{path}: time steps are not even (run linearize before wrdata)")

    span = time[-1] - time[0]
    frame = 1.0 / frame_hz
    if abs(span - frame) > SPAN_TOLERANCE * frame:
        raise MeasureError(f"{path}: covers {span * 1e9:.4g} ns, not one frame of {frame * 1e9:.4g} ns")
    return time[:-1], [table[:-1, 2 * index + 1] for index in range(count)]


def amplitude(time, values, frequency_hz, frame_hz):
    """Peak amplitude of one frequency over a whole frame (one DFT bin)."""
    periods = frequency_hz / frame_hz
    if abs(periods - round(periods)) > WHOLE_PERIODS * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"{frequency_hz / 1e6:g} MHz is not a whole multiple of the "
                           f"{frame_hz / 1e6:g} MHz frame")
    phase = 2.0 * math.pi * frequency_hz * (time - time[0])
    return 2.0 * abs(numpy.mean(numpy.asarray(values) * numpy.exp(-1j * phase)))


def decibels(ratio, what):
    if not (ratio > 0.0 and math.isfinite(ratio)):
        raise MeasureError(f"{what} is {ratio!r}, so no decibel figure can be given")
    return 20.0 * math.log10(ratio)


# ==============================================================================
# Figures
# ==============================================================================
def frequencies(sizes_path):
    path = Path(sizes_path)
    try:
        plan = json.loads(path.read_text())["plan"]
        values = {name: float(plan[f"{name}_hz"]) for name in ("rf", "lo", "if", "image", "frame")}
    except FileNotFoundError:
        raise MeasureError(f"{path}: no sizes file") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: can't read the plan's frequencies ({error})") from None
    if not all(value > 0 and math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: a plan frequency is not a positive number")
    return values


def tone_run(path, tone_hz, other_hz, plan):
    """IF amplitude per unit of source amplitude, for one tone applied alone."""
    time, (ifp, ifn, source_p, source_n) = read_frame(path, 4, plan["frame"])
    source = source_p - source_n
    tone = amplitude(time, source, tone_hz, plan["frame"])
    other = amplitude(time, source, other_hz, plan["frame"])
    if not tone > 0.0:
        raise MeasureError(f"{path}: the source carries no tone at {tone_hz / 1e6:g} MHz")
    if other > OTHER_TONE_LIMIT * tone:
        raise MeasureError(f"{path}: the source also carries {other_hz / 1e6:g} MHz, so the tone is not alone")
    return amplitude(time, ifp - ifn, plan["if"], plan["frame"]), tone


def conversion(folder, plan):
    """cg_db over the available RF voltage (half the open-circuit amplitude), and irr_db."""
    folder = Path(folder)
    wanted, rf_source = tone_run(folder / "rf.txt", plan["rf"], plan["image"], plan)
    image, image_source = tone_run(folder / "image.txt", plan["image"], plan["rf"], plan)
    return {
        "cg_db":  decibels(wanted / (rf_source / 2.0), "the IF amplitude of the RF run"),
        "irr_db": decibels((wanted / rf_source) / (image / image_source), "the ratio of RF to image response"),
    }


def leakage(folder, plan):
    """LO amplitude at the LOIP pin over the larger LO-frequency amplitude on IFP or IFN."""
    path = Path(folder) / "leakage.txt"
    time, (ifp, ifn, pin) = read_frame(path, 3, plan["frame"])
    lo = amplitude(time, pin, plan["lo"], plan["frame"])
    leak = max(amplitude(time, ifp, plan["lo"], plan["frame"]), amplitude(time, ifn, plan["lo"], plan["frame"]))
    return {"lo_if_iso_db": decibels(lo / leak if leak > 0 else math.inf, "the LO-to-IF amplitude ratio")}


# ==============================================================================
# Charge pump current match
# ==============================================================================
WINDOW_FRACTIONS = (0.25, 0.75)
SWEEP_MIN_POINTS = 3


def read_sweep(path):
    """OUT as a fraction of vdd and the current into OUT, from a wrdata file of one DC sweep."""
    path = Path(path)
    table = read_table(path, "sweep")
    if table.shape[1] != 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns, 2 expected (OUT over vdd, current)")
    if table.shape[0] < SWEEP_MIN_POINTS:
        raise MeasureError(f"{path}: {table.shape[0]} points, at least {SWEEP_MIN_POINTS} needed")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    fraction, current = table[:, 0], table[:, 1]
    if numpy.any(numpy.diff(fraction) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    if fraction[0] > WINDOW_FRACTIONS[0] + 1e-9 or fraction[-1] < WINDOW_FRACTIONS[1] - 1e-9:
        raise MeasureError(f"{path}: the sweep covers {fraction[0]:.3f} to {fraction[-1]:.3f} vdd, "
                           f"not the window of {WINDOW_FRACTIONS[0]} to {WINDOW_FRACTIONS[1]} vdd")
    return fraction, current


def sized_number(sizes_path, section, key, what):
    """One positive number of the sizes file, refused when missing or not a positive number."""
    path = Path(sizes_path)
    try:
        value = float(json.loads(path.read_text())[section][key])
    except FileNotFoundError:
        raise MeasureError(f"{path}: no sizes file") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: can't read {what} ({error})") from None
    if not (value > 0 and math.isfinite(value)):
        raise MeasureError(f"{path}: {what} is not a positive number")
    return value


def sized_current(sizes_path):
    return sized_number(sizes_path, "charge_pump", "current_a", "the pump current")


def match(up_fraction, up_current, down_fraction, down_current, sized_a):
    """mismatch_pct, the largest over the window, and icp_error_pct at vdd/2.

    The UP sweep's ammeter reads the pump's current out of OUT as negative and the
    DN sweep's current into OUT as positive; each must have that sense."""
    if up_fraction.shape != down_fraction.shape or not numpy.allclose(up_fraction, down_fraction, atol=1e-9):
        raise MeasureError("the UP and DN sweeps do not share one grid")
    up, down = -up_current, down_current
    if numpy.any(up <= 0):
        raise MeasureError("the UP sweep does not source current into OUT at every point")
    if numpy.any(down <= 0):
        raise MeasureError("the DN sweep does not sink current from OUT at every point")
    inside = (up_fraction >= WINDOW_FRACTIONS[0] - 1e-9) & (up_fraction <= WINDOW_FRACTIONS[1] + 1e-9)
    mismatch = 100.0 * numpy.abs(up - down) / ((up + down) / 2.0)
    middle = numpy.flatnonzero(numpy.abs(up_fraction - 0.5) < 1e-9)
    if middle.size != 1:
        raise MeasureError("the sweeps hold no point at vdd/2")
    mean = (up[middle[0]] + down[middle[0]]) / 2.0
    return {
        "mismatch_pct":  float(mismatch[inside].max()),
        "icp_error_pct": float(100.0 * abs(mean - sized_a) / sized_a),
    }


def read_dump(path, fraction):
    """DUMP and OUT in volts over the current sweep's grid, from a wrdata file of the same sweep."""
    path = Path(path)
    table = read_table(path, "dump")
    if table.shape[1] != 4:
        raise MeasureError(f"{path}: {table.shape[1]} columns, 4 expected (DUMP and OUT over the sweep)")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if table.shape[0] != fraction.size or not numpy.allclose(table[:, 0], fraction, atol=1e-9) \
            or not numpy.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError(f"{path}: not on the grid of its current sweep")
    return table[:, 1], table[:, 3]


def dump_offset_mv(sweeps):
    """Largest |V(DUMP) - V(OUT)| in mV over the window, of (fraction, DUMP, OUT) sweeps."""
    worst = 0.0
    for fraction, dump, out in sweeps:
        inside = (fraction >= WINDOW_FRACTIONS[0] - 1e-9) & (fraction <= WINDOW_FRACTIONS[1] + 1e-9)
        worst = max(worst, float(numpy.abs(dump[inside] - out[inside]).max()))
    return 1e3 * worst


def current_match(folder, sizes_path):
    folder = Path(folder)
    up_fraction, up_current = read_sweep(folder / "up.txt")
    down_fraction, down_current = read_sweep(folder / "down.txt")
    figures = match(up_fraction, up_current, down_fraction, down_current, sized_current(sizes_path))
    sweeps = [(fraction, *read_dump(folder / name, fraction))
              for fraction, name in ((up_fraction, "dump_up.txt"), (down_fraction, "dump_down.txt"))]
    figures["dump_offset_mv"] = dump_offset_mv(sweeps)
    return figures


# ==============================================================================
# Lock with the behavioural VCO
# ==============================================================================
LOCK_MIN_POINTS    = 1000
LOCK_COLUMNS       = 8
GAIN_SPREAD        = 1e-6


def read_lock(path):
    """Time, divided phase, its offset from the reference, VCTRL and the VCO gain, from the lock bench's wrdata file.

    The deck writes the gain in Hz/V as a constant column, so that the record
    carries the gain it ran at. The simulator solves that node only to its
    tolerance, about 1e-11 of the value, so the column may spread by 1e-6."""
    path = Path(path)
    table = read_table(path, "lock")
    if table.shape[1] != LOCK_COLUMNS:
        raise MeasureError(f"{path}: {table.shape[1]} columns, {LOCK_COLUMNS} expected "
                           f"(divided phase, its offset, VCTRL, VCO gain)")
    if table.shape[0] < LOCK_MIN_POINTS:
        raise MeasureError(f"{path}: {table.shape[0]} points, at least {LOCK_MIN_POINTS} needed")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if not all(numpy.array_equal(table[:, index], time) for index in (2, 4, 6)):
        raise MeasureError(f"{path}: the vectors do not share one time axis")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    gain = table[:, 7]
    mean = float(numpy.mean(gain))
    if not (mean > 0 and numpy.ptp(gain) <= GAIN_SPREAD * mean):
        raise MeasureError(f"{path}: the VCO gain column is not one positive constant")
    return time, table[:, 1], table[:, 3], table[:, 5], mean


def reference(sizes_path):
    return sized_number(sizes_path, "plan", "reference_hz", "the reference frequency")


def lock_figures(time, divided, offset, vctrl, reference_hz):
    """Lock time, settled error, settled VCTRL and static phase offset from interpolated divider edges.

    The offset column is the divided phase less the reference's own, so at each
    divider edge the reference edge lies offset / f_ref earlier."""
    try:
        edges = lock.edges_interpolated(time, divided)
        end = float(time[-1])
        figures = {
            "lock_time_us":   lock.lock_time_us(edges, reference_hz),
            "freq_error_ppm": lock.freq_error_ppm(edges, reference_hz, end),
        }
    except lock.LockError as error:
        raise MeasureError(str(error)) from None
    late = numpy.asarray(edges) >= end - lock.WINDOW_S
    settled = time >= end - lock.WINDOW_S
    figures["settled_vctrl_v"] = float(numpy.mean(vctrl[settled]))
    figures["static_phase_offset_ps"] = float(-numpy.mean(numpy.interp(numpy.asarray(edges)[late], time, offset))
                                              / reference_hz * 1e12)
    return figures


def spur_amplitude(time, vctrl, reference_hz, window_s=lock.WINDOW_S):
    """Amplitude of VCTRL at the reference over the whole periods that end the run inside the window."""
    try:
        return lock.spur_amplitude(time, vctrl, reference_hz, window_s)
    except lock.LockError as error:
        raise MeasureError(str(error)) from None


def spur_dbc(amplitude_v, gain_hz_per_v, reference_hz):
    """Narrowband FM sideband at the reference offset, 20 log10(Kvco A / (2 f_ref))."""
    return decibels(gain_hz_per_v * amplitude_v / (2.0 * reference_hz), "the reference ripple on VCTRL")


def lock_run(folder, sizes_path):
    time, divided, offset, vctrl, gain = read_lock(Path(folder) / "lock.txt")
    reference_hz = reference(sizes_path)
    figures = lock_figures(time, divided, offset, vctrl, reference_hz)
    figures["ref_spur_dbc"] = spur_dbc(spur_amplitude(time, vctrl, reference_hz), gain, reference_hz)
    return figures


# ==============================================================================
# Command line: the post step of a bench
# ==============================================================================
BENCHES = {"conversion": conversion, "leakage": leakage, "current_match": current_match, "lock": lock_run}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagoon.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        if arguments.bench in ("current_match", "lock"):
            figures = BENCHES[arguments.bench](arguments.dir, arguments.sizes)
        else:
            figures = BENCHES[arguments.bench](arguments.dir, frequencies(arguments.sizes))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
