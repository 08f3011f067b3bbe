# ------------------------------------------------------------------------------
# test_lock_measure.py    Lock post step on known phase records
# ------------------------------------------------------------------------------
import json
import math

import numpy
import pytest

from lagoon import measure
import conftest


REFERENCE = 50e6
STEP      = 0.5e-9
RUN       = 20e-6
GAIN      = 6e9


def write(folder, divided, offset=None, vctrl=None, time=None, gain=GAIN):
    """lock.txt as the bench's wrdata writes it, and a sizes file with the reference.

    VCTRL carries a 100 uV ripple at the reference unless given, since a flat
    one has no spur figure."""
    time = numpy.arange(0.0, RUN + STEP / 2, STEP) if time is None else time
    offset = numpy.zeros_like(time) if offset is None else numpy.broadcast_to(offset, time.shape)
    ripple = 0.6 + 1e-4 * numpy.sin(2 * math.pi * REFERENCE * time)
    vctrl = ripple if vctrl is None else numpy.broadcast_to(vctrl, time.shape)
    gain = numpy.broadcast_to(gain, time.shape)
    numpy.savetxt(folder / "lock.txt", numpy.column_stack([time, divided(time), time, offset, time, vctrl,
                                                           time, gain]))
    sizes = folder / "sizes.json"
    sizes.write_text(json.dumps({"plan": {"reference_hz": REFERENCE}}))
    return sizes


def figures(folder, divided, **columns):
    sizes = write(folder, divided, **columns)
    return measure.lock_run(folder, sizes)


def settling(start, tau):
    """Divided phase of a frequency that starts `start` below the reference and settles with tau."""
    return lambda t: REFERENCE * (t - start * tau * (1.0 - numpy.exp(-t / tau)))


# ==============================================================================
# Figures against known answers
# ==============================================================================
def test_settling_step_reads_its_crossing_time(tmp_path):
    tau = 1e-6
    result = figures(tmp_path, settling(0.03, tau))
    # the last cycle whose mean error is over 0.1 % ends within a period of tau ln 30
    assert result["lock_time_us"] == pytest.approx(tau * math.log(30) * 1e6, abs=1e6 / REFERENCE)
    assert result["freq_error_ppm"] < 1e-3


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_offset_of_either_sign_reads_its_magnitude(tmp_path, ppm):
    result = figures(tmp_path, lambda t: REFERENCE * (1 + ppm * 1e-6) * t)
    assert result["freq_error_ppm"] == pytest.approx(50.0, rel=1e-6)


def test_error_just_past_one_hundred_ppm(tmp_path):
    assert figures(tmp_path, lambda t: REFERENCE * (1 + 101e-6) * t)["freq_error_ppm"] == pytest.approx(101, rel=1e-6)


@pytest.mark.parametrize("settle_us, past", [(9.9, False), (10.1, True)])
def test_lock_just_inside_and_just_past_ten_us(tmp_path, settle_us, past):
    # 0.2 % low until settle_us, on frequency after it
    def divided(t):
        return REFERENCE * (t - 0.002 * numpy.minimum(t, settle_us * 1e-6))
    result = figures(tmp_path, divided)
    assert (result["lock_time_us"] > 10.0) == past
    assert result["lock_time_us"] == pytest.approx(settle_us, abs=1e6 / REFERENCE)


def test_settled_control_voltage_is_the_mean_of_the_last_two_us(tmp_path):
    time = numpy.arange(0.0, RUN + STEP / 2, STEP)
    vctrl = numpy.where(time < RUN - 2e-6, 0.4, 0.6 + 0.01 * numpy.sin(2 * math.pi * REFERENCE * time))
    result = figures(tmp_path, lambda t: REFERENCE * t, vctrl=vctrl)
    assert result["settled_vctrl_v"] == pytest.approx(0.6, abs=1e-5)


@pytest.mark.parametrize("offset, lag_ps", [(-0.001, 20.0), (0.001, -20.0)])
def test_static_phase_offset_in_both_senses(tmp_path, offset, lag_ps):
    # A divided phase short of the reference's puts the divider edge after the reference edge
    result = figures(tmp_path, lambda t: REFERENCE * t + offset, offset=offset)
    assert result["static_phase_offset_ps"] == pytest.approx(lag_ps, rel=1e-9)


# ==============================================================================
# Records that can't be read
# ==============================================================================
def test_missing_record(tmp_path):
    sizes = write(tmp_path, lambda t: REFERENCE * t)
    (tmp_path / "lock.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such lock file"):
        measure.lock_run(tmp_path, sizes)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 0 0 0 0 x 0 6e9\n", "can't be read"),
    ("0 0 0 0 0 0.6\n" * 2000, "8 expected"),
    ("0 0 0 0 0 0.6 0 6e9\n" * 10, "at least 1000"),
])
def test_garbled_record(tmp_path, text, message):
    sizes = write(tmp_path, lambda t: REFERENCE * t)
    (tmp_path / "lock.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.lock_run(tmp_path, sizes)


def test_record_with_a_value_that_is_not_finite(tmp_path):
    sizes = write(tmp_path, lambda t: numpy.where(t > 1e-6, numpy.nan, REFERENCE * t))
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.lock_run(tmp_path, sizes)


def test_record_whose_time_does_not_rise(tmp_path):
    time = numpy.arange(0.0, RUN + STEP / 2, STEP)
    time[5000] = time[4999]
    sizes = write(tmp_path, lambda t: REFERENCE * t, time=time)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.lock_run(tmp_path, sizes)


def test_record_too_short_for_the_window(tmp_path):
    time = numpy.arange(0.0, 1e-6, 0.5e-9)
    sizes = write(tmp_path, lambda t: REFERENCE * t, time=time)
    with pytest.raises(measure.MeasureError):
        measure.lock_run(tmp_path, sizes)


@pytest.mark.parametrize("text", [None, "{}", '{"plan": {"reference_hz": -5}}', "not json"])
def test_sizes_without_a_reference(tmp_path, text):
    write(tmp_path, lambda t: REFERENCE * t)
    sizes = tmp_path / "sizes.json"
    if text is None:
        sizes.unlink()
    else:
        sizes.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.lock_run(tmp_path, sizes)


# ==============================================================================
# Command line as the post step runs it
# ==============================================================================
def run_post(folder, sizes):
    return conftest.run_post("lock", folder, sizes)


def test_post_step_prints_five_figures(tmp_path):
    sizes = write(tmp_path, lambda t: REFERENCE * (1 + 2e-6) * t)
    result = run_post(tmp_path, sizes)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lock_time_us", "freq_error_ppm", "settled_vctrl_v", "static_phase_offset_ps", "ref_spur_dbc"]


def test_post_step_fails_on_a_garbled_record(tmp_path):
    sizes = write(tmp_path, lambda t: REFERENCE * t)
    (tmp_path / "lock.txt").write_text("garbled\n")
    result = run_post(tmp_path, sizes)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "measure:" in result.stderr


# ==============================================================================
# Plot of lock runs
# ==============================================================================
def test_plot_curves_are_the_per_cycle_errors(tmp_path):
    from lagoon import lockplot
    write(tmp_path, lambda t: REFERENCE * (1 + 300e-6) * t)
    curves = lockplot.curves({"run": tmp_path}, REFERENCE)
    times, errors = curves["run"]
    assert errors == pytest.approx(0.03, rel=1e-6)
    assert times[-1] == pytest.approx(RUN * 1e6, abs=1e6 / REFERENCE)
    lockplot.plot({"run": tmp_path}, REFERENCE, tmp_path / "lock.png", "test")
    assert (tmp_path / "lock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_garbled_run_fails_and_writes_nothing(tmp_path):
    from lagoon import lockplot
    write(tmp_path, lambda t: REFERENCE * t)
    (tmp_path / "lock.txt").write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        lockplot.plot({"run": tmp_path}, REFERENCE, tmp_path / "lock.png", "test")
    assert not (tmp_path / "lock.png").exists()
