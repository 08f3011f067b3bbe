# ------------------------------------------------------------------------------
# test_ref_spur.py    Reference spur from known control ripples
# ------------------------------------------------------------------------------
import json
import math

import numpy
import pytest

from lagoon import measure

REFERENCE = 50e6
RUN       = 4e-6
STEP      = 50e-12
GAIN      = 6e9
LEVEL     = 0.6


def uneven_time(run=RUN, seed=1):
    """Time points about STEP apart, each shifted at random by up to 40 %, as a simulator places them."""
    time = numpy.arange(0.0, run + STEP / 2, STEP)
    shift = numpy.random.default_rng(seed).uniform(-0.4, 0.4, time.size) * STEP
    shift[[0, -1]] = 0.0
    return time + shift


def ripple(time, amplitude_v, frequency_hz=REFERENCE, phase=0.7):
    return LEVEL + amplitude_v * numpy.sin(2 * math.pi * frequency_hz * time + phase)


def closed_form(amplitude_v, gain=GAIN):
    return 20 * math.log10(gain * amplitude_v / (2 * REFERENCE))


def amplitude_for(dbc, gain=GAIN):
    return 2 * REFERENCE * 10 ** (dbc / 20) / gain


def write(folder, time, vctrl, gain=GAIN):
    """lock.txt of a locked run with the given VCTRL, and a sizes file with the reference."""
    divided = REFERENCE * time
    numpy.savetxt(folder / "lock.txt", numpy.column_stack(
        [time, divided, time, numpy.zeros_like(time), time, vctrl, time, numpy.broadcast_to(gain, time.shape)]))
    sizes = folder / "sizes.json"
    sizes.write_text(json.dumps({"plan": {"reference_hz": REFERENCE}}))
    return sizes


def spur(folder, time, vctrl, gain=GAIN):
    return measure.lock_run(folder, write(folder, time, vctrl, gain))["ref_spur_dbc"]


# ==============================================================================
# Amplitude against the closed form
# ==============================================================================
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_ripple_at_the_reference_on_uneven_points(phase):
    time = uneven_time()
    assert measure.spur_amplitude(time, ripple(time, 150e-6, phase=phase), REFERENCE) == pytest.approx(150e-6,
                                                                                                          rel=1e-3)


@pytest.mark.parametrize("gain", [1e9, 6e9])
def test_spur_against_the_closed_form(tmp_path, gain):
    time = uneven_time()
    assert spur(tmp_path, time, ripple(time, 150e-6), gain) == pytest.approx(closed_form(150e-6, gain), abs=0.01)


def test_ripple_at_twice_the_reference_reads_far_lower():
    time = uneven_time()
    assert measure.spur_amplitude(time, ripple(time, 150e-6, 2 * REFERENCE), REFERENCE) < 1e-3 * 150e-6


def test_offset_and_harmonic_leave_the_reference_alone():
    time = uneven_time()
    vctrl = ripple(time, 150e-6) + 0.2 + 300e-6 * numpy.sin(2 * math.pi * 3 * REFERENCE * time)
    assert measure.spur_amplitude(time, vctrl, REFERENCE) == pytest.approx(150e-6, rel=1e-3)


def test_only_the_last_two_us_count():
    time = uneven_time()
    vctrl = numpy.where(time < RUN - 2.01e-6, ripple(time, 5e-3), ripple(time, 150e-6))
    assert measure.spur_amplitude(time, vctrl, REFERENCE) == pytest.approx(150e-6, rel=1e-3)


def test_window_is_whole_periods_ending_at_the_run_end():
    # A run end that is not a whole number of periods still takes whole periods
    time = uneven_time(RUN + 3.3e-9)
    assert measure.spur_amplitude(time, ripple(time, 150e-6), REFERENCE) == pytest.approx(150e-6, rel=1e-3)


@pytest.mark.parametrize("dbc, past", [(-49.9, True), (-50.1, False)])
def test_just_past_and_just_inside_fifty_dbc(tmp_path, dbc, past):
    time = uneven_time()
    figure = spur(tmp_path, time, ripple(time, amplitude_for(dbc)))
    assert figure == pytest.approx(dbc, abs=0.01)
    assert (figure > -50.0) == past


# ==============================================================================
# Records that can't be read
# ==============================================================================
def test_record_shorter_than_the_window(tmp_path):
    time = numpy.arange(0.0, 1.9e-6, STEP)
    with pytest.raises(measure.MeasureError, match="less than the 2 us spur window"):
        measure.spur_amplitude(time, ripple(time, 150e-6), REFERENCE)


def test_points_too_sparse_for_the_reference():
    time = numpy.arange(0.0, RUN + 1e-12, 2e-9)
    with pytest.raises(measure.MeasureError, match="longer than"):
        measure.spur_amplitude(time, ripple(time, 150e-6), REFERENCE)


def test_missing_record(tmp_path):
    sizes = write(tmp_path, uneven_time(), ripple(uneven_time(), 150e-6))
    (tmp_path / "lock.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such lock file"):
        measure.lock_run(tmp_path, sizes)


@pytest.mark.parametrize("gain, message", [
    (0.0, "not one positive constant"),
    (-6e9, "not one positive constant"),
    ("ramp", "not one positive constant"),
])
def test_gain_that_is_not_one_positive_constant(tmp_path, gain, message):
    time = uneven_time()
    gain = numpy.linspace(1e9, 6e9, time.size) if gain == "ramp" else gain
    with pytest.raises(measure.MeasureError, match=message):
        spur(tmp_path, time, ripple(time, 150e-6), gain)


@pytest.mark.parametrize("spread, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_gain_spread_just_inside_and_just_past_the_tolerance(tmp_path, spread, fails):
    # The simulator solves the gain node to about 1e-11 of its value
    time = uneven_time()
    gain = numpy.full(time.size, GAIN)
    gain[time.size // 2] = GAIN * (1 + spread)
    if fails:
        with pytest.raises(measure.MeasureError, match="not one positive constant"):
            spur(tmp_path, time, ripple(time, 150e-6), gain)
    else:
        assert spur(tmp_path, time, ripple(time, 150e-6), gain) == pytest.approx(closed_form(150e-6), abs=0.01)


def test_record_without_the_gain_column(tmp_path):
    time = uneven_time()
    sizes = write(tmp_path, time, ripple(time, 150e-6))
    table = numpy.loadtxt(tmp_path / "lock.txt")
    numpy.savetxt(tmp_path / "lock.txt", table[:, :6])
    with pytest.raises(measure.MeasureError, match="8 expected"):
        measure.lock_run(tmp_path, sizes)


def test_garbled_record(tmp_path):
    time = uneven_time()
    sizes = write(tmp_path, time, ripple(time, 150e-6))
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    lines[len(lines) - 100] = lines[len(lines) - 100].replace("e", "x", 1)
    (tmp_path / "lock.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="can't be read"):
        measure.lock_run(tmp_path, sizes)
