# ------------------------------------------------------------------------------
# test_lock_model.py    Event model of the loop and the lock figures
# ------------------------------------------------------------------------------
import math

import numpy
import pytest
import scipy.integrate
import scipy.signal
import sympy

from lagoon import lock, loop

ICP_A        = 10e-6
DIVISION     = 50
REFERENCE_HZ = 50e6
LO_HZ        = 2.5e9
VDD_V        = 1.2
PERIOD_S     = 1.0 / REFERENCE_HZ
SMALL_STEP   = 0.001
STEP_POINTS  = 100


@pytest.fixture(scope="module")
def plan_a():
    return loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V)


def _filter(sizes):
    return sizes.r_ohm, sizes.c1_f, sizes.c2_f


# ==============================================================================
# Linear loop against the event model
# ==============================================================================
def _open_loop_polynomials(sizes, gain):
    """Icp Z(s) Kvco / (N s) as polynomials in s, from the sympy impedance."""
    expression, (s, R, C1, C2) = loop.impedance_expression()
    values = {R: sizes.r_ohm, C1: sizes.c1_f, C2: sizes.c2_f}
    numerator, denominator = sympy.fraction(sympy.together(expression.subs(values) / s))
    scale = ICP_A * gain / DIVISION
    return (numpy.array(sympy.Poly(numerator, s).all_coeffs(), dtype=float) * scale,
            numpy.array(sympy.Poly(denominator, s).all_coeffs(), dtype=float))


def _linear_overshoot(numerator, denominator):
    """Peak per-cycle divided frequency error, and its cycle's middle, after a small reference step."""
    # Second-order Pade approximant of the sampling delay exp(-s T / 2)
    delay = PERIOD_S / 2
    pade_numerator = numpy.array([delay ** 2 / 12, -delay / 2, 1.0])
    pade_denominator = numpy.array([delay ** 2 / 12, delay / 2, 1.0])
    forward = numpy.polymul(numerator, pade_numerator)
    closed = (forward, numpy.polyadd(numpy.polymul(denominator, pade_denominator), forward))

    # Per-cycle mean of the frequency error, as the event model's edges measure it
    time = numpy.arange(0.0, 8e-6 + PERIOD_S / 2, PERIOD_S / STEP_POINTS)
    _, response = scipy.signal.step(closed, T=time)
    phase = scipy.integrate.cumulative_trapezoid(-SMALL_STEP * (1.0 - response), time, initial=0.0)
    errors = numpy.diff(phase[::STEP_POINTS]) / PERIOD_S
    peak = int(numpy.argmax(errors))
    return errors[peak], time[::STEP_POINTS][peak] + PERIOD_S / 2


def _event_overshoot(sizes, gain):
    run = lock.simulate(*_filter(sizes), gain, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V, ICP_A, ICP_A,
                        start_below=SMALL_STEP)
    edges = numpy.array(run.edges_s)
    _, errors = lock.cycle_errors(edges, REFERENCE_HZ)
    peak = int(numpy.argmax(errors))
    return errors[peak], 0.5 * (edges[peak] + edges[peak + 1]), run.settled_vctrl_v


def test_polynomials_are_the_open_loop(plan_a):
    numerator, denominator = _open_loop_polynomials(plan_a, 1e9)
    for frequency in (1e5, 1e6, 1e7):
        s = 2j * math.pi * frequency
        expected = loop.open_loop(frequency, ICP_A, *_filter(plan_a), 1e9, DIVISION)
        assert numpy.polyval(numerator, s) / numpy.polyval(denominator, s) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", [
    "low",
    pytest.param("design", marks=pytest.mark.xfail(
        reason="miss:sizing:loop_linear_fast: at 2.45 GHz/V the continuous loop with a Pade delay "
               "reads a per-cycle overshoot 13 % above the event model", strict=True)),
    pytest.param("high", marks=pytest.mark.xfail(
        reason="miss:sizing:loop_linear_fast: at 6 GHz/V the continuous loop with a Pade delay "
               "reads a per-cycle overshoot 2.2 times the event model", strict=True)),
])
def test_linear_loop_matches_event_model(plan_a, name):
    gain = loop.GAINS[name]
    linear_peak, linear_time = _linear_overshoot(*_open_loop_polynomials(plan_a, gain))
    event_peak, event_time, settled = _event_overshoot(plan_a, gain)
    assert settled == pytest.approx(VDD_V / 2, abs=1e-3)
    assert event_peak == pytest.approx(linear_peak, rel=0.1)
    assert event_time == pytest.approx(linear_time, rel=0.1)


def test_linear_loop_with_two_pi_misses_event_model(plan_a):
    gain = loop.GAINS["low"]
    numerator, denominator = _open_loop_polynomials(plan_a, gain)
    linear_peak, linear_time = _linear_overshoot(2 * math.pi * numerator, denominator)
    event_peak, event_time, _ = _event_overshoot(plan_a, gain)
    assert abs(event_peak / linear_peak - 1) > 0.2
    assert event_time > 3 * linear_time


# ==============================================================================
# Event model
# ==============================================================================
@pytest.mark.parametrize("up_a, down_a, lead_s", [(10.5e-6, 10e-6, 15e-12), (10e-6, 10.5e-6, -15e-12)])
def test_pump_mismatch_sets_the_static_phase_offset(plan_a, up_a, down_a, lead_s):
    # With UP 5 % high the divider edge leads, so that DN alone cancels the extra UP
    # charge of the 300 ps reset: 10 uA (300 ps + 15 ps) = 10.5 uA 300 ps.
    # With DN 5 % high the edge lags by the same 15 ps.
    run = lock.simulate(*_filter(plan_a), 6e9, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V, up_a, down_a)
    last = run.edges_s[-1]
    assert round(last / PERIOD_S) * PERIOD_S - last == pytest.approx(lead_s, rel=0.01)
    assert run.settled_vctrl_v == pytest.approx(VDD_V / 2, abs=1e-3)


def _stepped_edges(r, c1, c2, gain, up_a, down_a, run_s, step):
    """Divider edges of the same loop by midpoint steps of the two capacitor voltages."""
    v1 = v2 = VDD_V / 2 - lock.START_BELOW * LO_HZ / gain
    phase, now, up, down, reset, count, edges = 0.0, 0.0, False, False, None, 1, []
    for k in range(round(run_s / step)):
        current = (up_a if up else 0.0) - (down_a if down else 0.0)
        resistor = (v2 - v1) / r
        half_2 = v2 + 0.5 * step * (current - resistor) / c2
        half_1 = v1 + 0.5 * step * resistor / c1
        resistor = (half_2 - half_1) / r
        next_2 = v2 + step * (current - resistor) / c2
        next_1 = v1 + step * resistor / c1
        advance = step * (LO_HZ + gain * (0.5 * (v2 + next_2) - VDD_V / 2))
        later = (k + 1) * step

        if phase + advance >= DIVISION:
            edges.append(now + (DIVISION - phase) / advance * step)
            phase -= DIVISION
            down = True
            if up and reset is None:
                reset = later + lock.RESET_DELAY_S
        if reset is not None and later >= reset - step / 2:
            up = down = False
            reset = None
        if later >= count * PERIOD_S - step / 2:
            count += 1
            up = True
            if down and reset is None:
                reset = later + lock.RESET_DELAY_S

        v1, v2, phase, now = next_1, next_2, phase + advance, later
    return numpy.array(edges)


@pytest.mark.parametrize("gain", [1e9, 6e9])
def test_event_model_against_small_steps(plan_a, gain):
    # The first 0.5 us hold the widest pump pulses; 2 ps steps place edges within about 2 ps
    run = lock.simulate(*_filter(plan_a), gain, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V, ICP_A, ICP_A, run_s=0.5e-6)
    stepped = _stepped_edges(*_filter(plan_a), gain, ICP_A, ICP_A, 0.5e-6, 2e-12)
    assert len(stepped) == len(run.edges_s)
    assert numpy.max(numpy.abs(stepped - run.edges_s)) < 10e-12
    _, errors = lock.cycle_errors(run.edges_s, REFERENCE_HZ)
    _, stepped_errors = lock.cycle_errors(stepped, REFERENCE_HZ)
    assert numpy.max(numpy.abs(errors - stepped_errors)) < 2e-4


def test_event_model_edges_are_the_phase_crossings(plan_a):
    run = lock.simulate(*_filter(plan_a), 1e9, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V, ICP_A, ICP_A)
    phases = lock.phase_at(run, run.edges_s) / DIVISION
    assert numpy.allclose(phases, numpy.arange(1, len(run.edges_s) + 1), rtol=0.0, atol=1e-9)


@pytest.mark.parametrize("centre_hz, gain", [(2.5e9, 1e9), (2.5e9, 6e9), (2.52e9, 1e9), (2.48e9, 6e9)])
def test_settled_control_voltage_by_hand(plan_a, centre_hz, gain):
    # The VCO must run at N f_ref, so VCTRL settles at vdd/2 + (N f_ref - f_centre) / Kvco
    run = lock.simulate(*_filter(plan_a), gain, DIVISION, REFERENCE_HZ, centre_hz, VDD_V, ICP_A, ICP_A)
    expected = VDD_V / 2 + (DIVISION * REFERENCE_HZ - centre_hz) / gain
    assert run.settled_vctrl_v == pytest.approx(expected, abs=1e-3)


def test_event_model_starts_three_per_cent_low(plan_a):
    run = lock.simulate(*_filter(plan_a), 1e9, DIVISION, REFERENCE_HZ, LO_HZ, VDD_V, ICP_A, ICP_A, run_s=1e-9)
    frequency = (lock.phase_at(run, [1e-9])[0] - lock.phase_at(run, [0.0])[0]) / 1e-9
    assert frequency == pytest.approx(0.97 * LO_HZ, rel=1e-6)


@pytest.mark.parametrize("change", [{"r_ohm": None}, {"c2_f": 0.0}, {"up_a": -1e-6}, {"kvco_hz_per_v": math.nan},
                                    {"division": "50"}])
def test_event_model_of_bad_input_fails(plan_a, change):
    arguments = dict(r_ohm=plan_a.r_ohm, c1_f=plan_a.c1_f, c2_f=plan_a.c2_f, kvco_hz_per_v=1e9, division=DIVISION,
                     reference_hz=REFERENCE_HZ, lo_hz=LO_HZ, vdd_v=VDD_V, up_a=ICP_A, down_a=ICP_A)
    arguments.update(change)
    with pytest.raises(lock.LockError, match="event model"):
        lock.simulate(**arguments)


# ==============================================================================
# Lock figures on made-up edge lists
# ==============================================================================
def _edges(errors, start_s=0.0):
    """Divider edges whose cycles run at f_ref (1 + error)."""
    periods = PERIOD_S / (1.0 + numpy.asarray(errors, dtype=float))
    return start_s + numpy.concatenate(([0.0], numpy.cumsum(periods)))


def _settling(error, cycles, total=1000):
    return _edges([error] * cycles + [0.0] * (total - cycles))


@pytest.mark.parametrize("error, cycles", [(-0.01, 150), (0.02, 300), (-0.03, 700)])
def test_lock_time_of_a_settling_step(error, cycles):
    edges = _settling(error, cycles)
    assert lock.lock_time_us(edges, REFERENCE_HZ) == pytest.approx(edges[cycles] * 1e6, abs=PERIOD_S * 1e6)


@pytest.mark.parametrize("cycles, late", [(500, True), (499, False)])
def test_lock_time_around_ten_us(cycles, late):
    # 500 cycles 0.11 % slow end at 10.011 us, 499 at 9.991 us
    assert (lock.lock_time_us(_settling(-0.0011, cycles), REFERENCE_HZ) > 10.0) == late


@pytest.mark.parametrize("error, late", [(0.0011, True), (-0.0011, True), (0.0009, False), (-0.0009, False)])
def test_lock_time_counts_cycles_just_past_the_limit(error, late):
    edges = _edges([0.0] * 100 + [error] + [0.0] * 100)
    assert (lock.lock_time_us(edges, REFERENCE_HZ) > 2.0) == late


def test_lock_time_of_a_loop_locked_from_the_start():
    assert lock.lock_time_us(_edges([0.0] * 10, start_s=1e-6), REFERENCE_HZ) == pytest.approx(1.0)


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_freq_error_is_the_magnitude_of_the_mean(ppm):
    edges = _edges([ppm * 1e-6] * 1000)
    assert lock.freq_error_ppm(edges, REFERENCE_HZ) == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("ppm", [101.0, -101.0])
def test_freq_error_just_past_the_limit_reads_past(ppm):
    assert lock.freq_error_ppm(_edges([ppm * 1e-6] * 1000), REFERENCE_HZ) > 100.0


def test_freq_error_reads_only_the_last_two_us():
    edges = _edges([0.01] * 850 + [20e-6] * 150)
    assert lock.freq_error_ppm(edges, REFERENCE_HZ) == pytest.approx(20.0, abs=0.01)
    assert lock.freq_error_ppm(edges, REFERENCE_HZ, end_s=edges[-1] + PERIOD_S / 2) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("window", [[0.0003, 0.0006], [0.0006, 0.0003], [-0.0006, 0.0003], [0.0003, -0.0006]])
def test_worst_error_in_both_orders(window):
    edges = _edges([0.0] * 900 + [window[0]] * 50 + [window[1]] * 50)
    assert lock.worst_error_pct(edges, REFERENCE_HZ) == pytest.approx(0.06, rel=1e-6)


def test_worst_error_reads_only_the_last_two_us():
    edges = _edges([0.002] * 850 + [0.0001] * 150)
    assert lock.worst_error_pct(edges, REFERENCE_HZ) == pytest.approx(0.01, rel=1e-6)


FIGURES = [
    lambda edges: lock.lock_time_us(edges, REFERENCE_HZ),
    lambda edges: lock.freq_error_ppm(edges, REFERENCE_HZ),
    lambda edges: lock.worst_error_pct(edges, REFERENCE_HZ),
    lambda edges: lock.cycle_errors(edges, REFERENCE_HZ),
]


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("edges", [None, [], [1e-6], ["1e-6", "x"], [1e-6, math.nan, 3e-6], [2e-6, 1e-6, 3e-6],
                                   [1e-6, 1e-6, 2e-6], [[1e-6, 2e-6]]])
def test_bad_edge_list_fails(figure, edges):
    with pytest.raises(lock.LockError):
        figure(edges)


@pytest.mark.parametrize("figure", FIGURES[1:3])
def test_edge_list_shorter_than_the_window_fails(figure):
    with pytest.raises(lock.LockError, match="inside the last 2 us"):
        figure(_edges([0.0] * 50))


@pytest.mark.parametrize("reference", [None, 0.0, -50e6, math.inf])
def test_bad_reference_fails(reference):
    with pytest.raises(lock.LockError):
        lock.lock_time_us(_edges([0.0] * 10), reference)


@pytest.mark.parametrize("figure", [lock.freq_error_ppm, lock.worst_error_pct])
@pytest.mark.parametrize("window", [{"end_s": "20 us"}, {"end_s": math.nan}, {"end_s": 19e-6}, {"window_s": 0.0},
                                    {"window_s": None}])
def test_bad_window_fails(figure, window):
    # The edges run to 20 us, so a run end of 19 us lies before the last of them
    with pytest.raises(lock.LockError):
        figure(_edges([0.0] * 1000), REFERENCE_HZ, **window)


# ==============================================================================
# Edges from a sampled phase
# ==============================================================================
def test_nearest_point_edges_read_a_locked_loop_as_unlocked():
    # The 20.83 ns period is not a whole number of 50 ps steps, as with a
    # simulator's own time points. At 50 MHz a fixed 50 ps grid would hide the error.
    reference, division = 48e6, 52
    sizes = loop.size_loop(ICP_A, division, reference, division * reference, VDD_V)
    run = lock.simulate(*_filter(sizes), 1e9, division, reference, division * reference, VDD_V, ICP_A, ICP_A)
    time = numpy.arange(0.0, run.run_s, 50e-12)
    phase = lock.phase_at(run, time) / division

    exact = lock.lock_time_us(run.edges_s, reference)
    interpolated = lock.edges_interpolated(time, phase)
    nearest = lock.edges_nearest(time, phase)
    assert numpy.max(numpy.abs(interpolated - run.edges_s[:len(interpolated)])) < 1e-12
    assert lock.lock_time_us(interpolated, reference) == pytest.approx(exact, abs=1e-3)
    assert lock.worst_error_pct(interpolated, reference, run.run_s) < 0.05
    assert lock.worst_error_pct(nearest, reference, run.run_s) > 0.1
    assert lock.lock_time_us(nearest, reference) > exact + 10.0


def test_interpolated_edges_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    phase = numpy.array([0.2, 0.7, 1.4, 2.2])
    assert lock.edges_interpolated(time, phase) == pytest.approx([1.0 + 0.3 / 0.7, 2.75])
    assert lock.edges_nearest(time, phase) == pytest.approx([1.0, 3.0])


@pytest.mark.parametrize("edges", [lock.edges_interpolated, lock.edges_nearest])
@pytest.mark.parametrize("time, phase", [
    (None, [0.0, 1.5]),
    ([], []),
    ([0.0], [0.5]),
    ([0.0, 1.0], [0.5]),
    ([0.0, 1.0, "x"], [0.0, 0.6, 1.2]),
    ([0.0, 2.0, 1.0], [0.0, 0.6, 1.2]),
    ([0.0, 1.0, 2.0], [0.0, 1.2, 0.6]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.2]),
    ([0.0, 1.0, 2.0], [0.1, 0.5, 0.9]),
])
def test_bad_phase_waveform_fails(edges, time, phase):
    with pytest.raises(lock.LockError):
        edges(time, phase)


# ==============================================================================
# Net pump charge, VCTRL and the reference spur
# ==============================================================================
SPUR_LOOP = dict(r_ohm=27.5e3, c1_f=20.5e-12, c2_f=0.374e-12, division=50, reference_hz=50e6, lo_hz=2.5e9,
                 vdd_v=1.2, up_a=10e-6, down_a=10e-6)


@pytest.fixture(scope="module")
def charged_runs():
    return {charge: lock.simulate(kvco_hz_per_v=6e9, net_charge_c=charge, **SPUR_LOOP)
            for charge in (0.0, 0.85e-15, -0.85e-15)}


def test_net_charge_sets_the_static_offset(charged_runs):
    # At lock the pump's extra charge is cancelled by a pulse of Icp for q / Icp
    assert abs(lock.static_offset_ps(charged_runs[0.0])) < 1.0
    assert lock.static_offset_ps(charged_runs[0.85e-15]) == pytest.approx(-85.0, rel=0.03)
    assert lock.static_offset_ps(charged_runs[-0.85e-15]) == pytest.approx(85.0, rel=0.03)


def test_vctrl_follows_the_vco_phase(charged_runs):
    run = charged_runs[0.85e-15]
    times = numpy.array([3.0101e-6, 7.31e-6, 15.0043e-6])
    step = 1e-13
    rate = (lock.phase_at(run, times + step) - lock.phase_at(run, times - step)) / (2.0 * step)
    frequency = run.lo_hz + run.kvco_hz_per_v * (lock.vctrl_at(run, times) - run.vdd_v / 2.0)
    assert rate == pytest.approx(frequency, rel=1e-6)


def test_spur_rises_with_the_net_charge(charged_runs):
    quiet = lock.predicted_spur_dbc(charged_runs[0.0])
    charged = lock.predicted_spur_dbc(charged_runs[0.85e-15])
    assert charged > quiet + 20.0
    assert lock.predicted_spur_dbc(charged_runs[-0.85e-15]) == pytest.approx(charged, abs=1.0)


def test_spur_closed_form():
    # 6 GHz/V with 1 mV at 50 MHz: 6 MHz of peak deviation over 100 MHz
    assert lock.spur_dbc(1e-3, 6e9, 50e6) == pytest.approx(20.0 * math.log10(0.06), abs=1e-9)
    assert lock.spur_dbc(1e-3, 1e9, 50e6) == pytest.approx(lock.spur_dbc(1e-3, 6e9, 50e6) - 15.563, abs=1e-3)


def test_event_model_spur_by_hand(charged_runs):
    # VCTRL of the model resampled and taken by a plain DFT over the same periods
    run = charged_runs[0.85e-15]
    periods = 100
    time = numpy.linspace(run.run_s - periods / run.reference_hz, run.run_s, periods * 2000, endpoint=False)
    ripple = lock.vctrl_at(run, time)
    ripple = ripple - ripple.mean()
    amplitude = 2.0 * abs(numpy.mean(ripple * numpy.exp(-2j * math.pi * run.reference_hz * time)))
    by_hand = 20.0 * math.log10(run.kvco_hz_per_v * amplitude / (2.0 * run.reference_hz))
    assert lock.predicted_spur_dbc(run) == pytest.approx(by_hand, abs=0.05)


def test_damaged_spur_input_fails():
    with pytest.raises(lock.LockError):
        lock.spur_dbc(0.0, 6e9, 50e6)
    with pytest.raises(lock.LockError):
        lock.spur_amplitude([0.0, 1e-6], [0.6], 50e6)
