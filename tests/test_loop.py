# ------------------------------------------------------------------------------
# test_loop.py    Loop filter, margins and loop sizing
# ------------------------------------------------------------------------------
import math

import numpy
import pytest
import sympy

from lagoon import loop, plan
from conftest import ROOT

# First model at plan a
ICP_A        = 10e-6
CROSSOVER_HZ = 1.5e6
RATIO        = 30.0
KVCO_DESIGN  = math.sqrt(1e9 * 6e9)
DIVISION     = 50
REFERENCE_HZ = 50e6


@pytest.fixture(scope="module")
def first_model():
    return loop.place(ICP_A, CROSSOVER_HZ, RATIO, KVCO_DESIGN, DIVISION)


@pytest.fixture(scope="module", params=["a", "b"])
def sized(request):
    shipped = plan.load(ROOT / "plans" / f"{request.param}.toml")
    return loop.size_loop(ICP_A, shipped.division, shipped.reference_hz, shipped.lo_hz, 1.2)


# ==============================================================================
# Filter, open loop and margin against hand calculations
# ==============================================================================
def test_impedance_expression_is_the_expected_form():
    expression, (s, R, C1, C2) = loop.impedance_expression()
    expected = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    assert sympy.simplify(expression - expected) == 0


def test_impedance_against_series_and_shunt_branches():
    r, c1, c2 = 20e3, 30e-12, 1e-12
    for frequency in (10e3, 1e6, 100e6):
        omega = 2 * math.pi * frequency
        series = r + 1 / (1j * omega * c1)
        shunt = 1 / (1j * omega * c2)
        hand = series * shunt / (series + shunt)
        assert abs(loop.impedance(frequency, r, c1, c2) - hand) <= 1e-9 * abs(hand)


def test_place_first_model(first_model):
    r, c1, c2 = first_model
    assert r == pytest.approx(19.9e3, rel=0.01)
    assert c1 == pytest.approx(29.7e-12, rel=0.01)
    assert c2 == pytest.approx(0.99e-12, rel=0.01)


def test_phase_margin_with_delay_by_hand(first_model):
    # Zero at wc / sqrt(31), pole at wc sqrt(31): atan(sqrt 31) = 79.818, atan(1 / sqrt 31) = 10.182
    # 180 - 90 - 90 + 79.818 - 10.182 = 69.636, minus wc T / 2 = 180 x 1.5 / 50 = 5.400
    crossover, margin, continuous = loop.margins(ICP_A, *first_model, KVCO_DESIGN, DIVISION, REFERENCE_HZ)
    assert crossover == pytest.approx(1.5e6, rel=1e-6)
    assert continuous == pytest.approx(69.636, abs=0.01)
    assert margin == pytest.approx(64.236, abs=0.2)
    assert loop.phase_margin_deg(ICP_A, *first_model, KVCO_DESIGN, DIVISION, REFERENCE_HZ) == pytest.approx(margin)


def test_open_loop_has_no_extra_two_pi(first_model):
    def with_two_pi(*arguments):
        return 2 * math.pi * loop.open_loop(*arguments)

    physical = loop.crossover_hz(ICP_A, *first_model, KVCO_DESIGN, DIVISION)
    inflated = loop.crossover_hz(ICP_A, *first_model, KVCO_DESIGN, DIVISION, loop=with_two_pi)
    assert physical == pytest.approx(CROSSOVER_HZ, rel=1e-6)
    assert inflated > 2 * physical


def test_open_loop_magnitude_by_hand(first_model):
    r, c1, c2 = first_model
    omega = 2 * math.pi * CROSSOVER_HZ
    series = r + 1 / (1j * omega * c1)
    shunt = 1 / (1j * omega * c2)
    hand = ICP_A * (series * shunt / (series + shunt)) * KVCO_DESIGN / (DIVISION * 1j * omega)
    assert loop.open_loop(CROSSOVER_HZ, ICP_A, r, c1, c2, KVCO_DESIGN, DIVISION) == pytest.approx(hand, rel=1e-9)


def test_crossover_without_a_crossing_fails(first_model):
    with pytest.raises(loop.LoopError, match="does not cross unity gain"):
        loop.crossover_hz(0.0, *first_model, KVCO_DESIGN, DIVISION)


# ==============================================================================
# Worst-case picks
# ==============================================================================
@pytest.mark.parametrize("gains, margins, expected", [
    ([1e9, 6e9], [50.0, 47.0], (6e9, 47.0)),
    ([1e9, 6e9], [47.0, 50.0], (1e9, 47.0)),
])
def test_least_margin_in_both_orders(gains, margins, expected):
    assert loop.least_margin(gains, margins) == expected


@pytest.mark.parametrize("gains, margins", [([], []), ([1e9], [50.0, 47.0]), ([1e9, 6e9], [50.0, math.nan])])
def test_least_margin_of_bad_input_fails(gains, margins):
    with pytest.raises(loop.LoopError):
        loop.least_margin(gains, margins)


@pytest.mark.parametrize("results, expected", [
    ({"high": (0.4, 1e-9, 0.6), "low": (1.2, 1e-9, 0.6)}, "low"),
    ({"high": (1.2, 1e-9, 0.6), "low": (0.4, 1e-9, 0.6)}, "high"),
    ({"high": (1.2, 0.02, 0.6), "low": (1.2, 0.06, 0.6)}, "low"),
])
def test_slowest_gain_in_both_orders(results, expected):
    assert loop.slowest(results) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(loop.LoopError):
        loop.slowest({})


# ==============================================================================
# Loop sizing of both plans
# ==============================================================================
def test_sized_loop_meets_every_target(sized):
    reference = sized.reference_hz
    assert sized.least_margin_deg >= loop.MARGIN_MIN_DEG
    assert sized.crossover_at_hz["high"] <= reference / 10
    for name in ("low", "high"):
        assert sized.lock_time_us[name] <= loop.LOCK_MAX_US
        assert sized.settled_error_pct[name] < loop.SETTLED_MAX_PCT
        assert sized.settled_vctrl_v[name] == pytest.approx(sized.vdd_v / 2, abs=1e-3)


def test_sized_loop_reports_margins_with_and_without_delay(sized):
    for name, gain in loop.GAINS.items():
        delay = 180.0 * sized.crossover_at_hz[name] / sized.reference_hz
        assert sized.margin_deg[name] == pytest.approx(sized.continuous_margin_deg[name] - delay)
        assert sized.margin_deg[name] >= sized.least_margin_deg
    assert sized.crossover_at_hz["design"] == pytest.approx(sized.crossover_hz, rel=1e-9)
    assert sized.crossover_at_hz["low"] < sized.crossover_at_hz["design"] < sized.crossover_at_hz["high"]
    assert sized.capacitance_f == pytest.approx(sized.c1_f + sized.c2_f)
    assert sized.c1_f / sized.c2_f == pytest.approx(sized.ratio)
    assert sized.candidates_tried >= 1


# ==============================================================================
# Just past each target
# ==============================================================================
def _margin_edge(ratio):
    """Design crossover at which the least margin over the gains is exactly 45 degrees, b = ratio."""
    gains = numpy.geomspace(1e9, 6e9, loop.GAIN_POINTS)
    low, high = 1e5, 5e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        r, c1, c2 = loop.place(ICP_A, middle, ratio, KVCO_DESIGN, DIVISION)
        least = loop.margins(ICP_A, r, c1, c2, gains, DIVISION, REFERENCE_HZ)[1].min()
        low, high = (middle, high) if least >= 45.0 else (low, middle)
    return low


def test_margin_just_inside_passes():
    edge = _margin_edge(15.0)
    sizes = loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2, crossovers_hz=[edge * 0.99], ratios=[15.0])
    assert sizes.least_margin_deg == pytest.approx(45.0, abs=0.5)
    assert sizes.crossover_at_hz["high"] < REFERENCE_HZ / 10


def test_margin_just_past_fails():
    edge = _margin_edge(15.0)
    with pytest.raises(loop.LoopError, match="keeps 45 degrees of margin with the sampling delay at every gain"):
        loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2, crossovers_hz=[edge * 1.01], ratios=[15.0])


def _crossover_edge(ratio):
    """Design crossover that puts the 6 GHz/V crossover at one tenth of the reference."""
    r, c1, c2 = loop.place(ICP_A, 1e6, ratio, KVCO_DESIGN, DIVISION)
    return 1e6 * (REFERENCE_HZ / 10) / loop.crossover_hz(ICP_A, r, c1, c2, 6e9, DIVISION)


def test_crossover_just_inside_passes():
    sizes = loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2,
                           crossovers_hz=[_crossover_edge(200.0) * 0.99], ratios=[200.0])
    assert sizes.crossover_at_hz["high"] == pytest.approx(REFERENCE_HZ / 10, rel=0.02)
    assert sizes.least_margin_deg > 45.0


def test_crossover_just_past_fails():
    with pytest.raises(loop.LoopError, match="crossover at 6 GHz/V within one tenth of the reference"):
        loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2,
                       crossovers_hz=[_crossover_edge(200.0) * 1.01], ratios=[200.0])


def test_lock_just_inside_at_low_reference():
    sizes = loop.size_loop(ICP_A, 205, 12.2e6, 205 * 12.2e6, 1.2)
    assert 4.5 < sizes.lock_time_us["low"] <= 5.0


def test_lock_just_past_at_low_reference():
    with pytest.raises(loop.LoopError, match=r"locks within 5 us at 1 and 6 GHz/V .*best 5\.0\d* us .* at 1 GHz/V"):
        loop.size_loop(ICP_A, 208, 12e6, 208 * 12e6, 1.2)


@pytest.mark.xfail(reason="miss:sizing:loop_reference_10mhz: a 10 MHz reference, inside the plan range, "
                          "locks in 6.0 us at best at 1 GHz/V", strict=True, raises=loop.LoopError)
def test_lowest_reference_in_range_sizes():
    loop.size_loop(ICP_A, 250, 10e6, 2.5e9, 1.2)


# ==============================================================================
# Picks among candidates
# ==============================================================================
@pytest.mark.parametrize("crossovers", [[1.0e6, 1.2e6], [1.2e6, 1.0e6]])
def test_least_capacitance_picked_in_both_orders(crossovers):
    sizes = loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2, crossovers_hz=crossovers, ratios=[30.0])
    assert sizes.crossover_hz == pytest.approx(1.2e6)


@pytest.mark.parametrize("crossovers", [[0.2e6, 0.3e6], [0.3e6, 0.2e6]])
def test_best_failing_lock_named_in_both_orders(crossovers):
    # At b = 30 both lock late at 1 GHz/V, 0.3 MHz in about 11.8 us and 0.2 MHz in about 20 us
    with pytest.raises(loop.LoopError, match=r"the 2 smallest .*best 11\.\d+ us .* at 1 GHz/V"):
        loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2, crossovers_hz=crossovers, ratios=[30.0])


@pytest.mark.parametrize("failures, expected", [
    ({7: ("low", (9.2, 0.004, 0.6)), 3: ("low", (8.7, 0.007, 0.6))}, 3),
    ({3: ("low", (8.7, 0.007, 0.6)), 7: ("low", (9.2, 0.004, 0.6))}, 3),
    ({7: ("high", (8.7, 0.002, 0.6)), 3: ("low", (8.7, 0.007, 0.6))}, 7),
])
def test_best_failure_in_both_orders(failures, expected):
    assert loop.best_failure(failures) == expected


def test_best_failure_of_nothing_fails():
    with pytest.raises(loop.LoopError):
        loop.best_failure({})


# ==============================================================================
# Bad input
# ==============================================================================
@pytest.mark.parametrize("arguments", [
    (None, 50, 50e6, 2.5e9, 1.2),
    (10e-6, 50, "50 MHz", 2.5e9, 1.2),
    (10e-6, 50, 50e6, 2.5e9, math.nan),
    (-10e-6, 50, 50e6, 2.5e9, 1.2),
    (10e-6, 50.5, 50e6, 2.525e9, 1.2),
    (10e-6, 50, 50e6, 2.6e9, 1.2),
])
def test_bad_sizing_input_fails(arguments):
    with pytest.raises(loop.LoopError, match="loop sizing"):
        loop.size_loop(*arguments)


@pytest.mark.parametrize("grid", [{"crossovers_hz": []}, {"ratios": [30.0, -1.0]}])
def test_bad_grid_fails(grid):
    with pytest.raises(loop.LoopError):
        loop.size_loop(ICP_A, DIVISION, REFERENCE_HZ, 2.5e9, 1.2, **grid)


# ==============================================================================
# Margin at every corner
# ==============================================================================
def margin_by_hand(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz):
    """Crossover of |L| = 1 on the written-out filter, then the phase and the sampling delay at it."""
    from scipy.optimize import brentq
    series = r_ohm * c1_f * c2_f / (c1_f + c2_f)

    def magnitude(frequency):
        omega = 2.0 * math.pi * frequency
        z = math.hypot(1.0, omega * r_ohm * c1_f) / (omega * (c1_f + c2_f) * math.hypot(1.0, omega * series))
        return icp_a * z * kvco_hz_per_v / (division * omega)

    crossover = brentq(lambda frequency: math.log(magnitude(frequency)), 1e3, 1e9, xtol=1e-6)
    omega = 2.0 * math.pi * crossover
    phase = math.degrees(math.atan(omega * r_ohm * c1_f) - math.atan(omega * series))
    return crossover, phase - 180.0 * crossover / reference_hz


@pytest.fixture(scope="module")
def plan_a_loop():
    from lagoon import devices, pll, pump
    return pll.size(pump.load_stack_data(), devices.load_passive_data(), plan.load(ROOT / "plans" / "a.toml"))


def test_margin_at_ss_by_hand(plan_a_loop):
    table = plan_a_loop.drawn.corner_margins
    entry = table["ss"]
    crossover, margin = margin_by_hand(entry["icp_a"], entry["r_ohm"], entry["c1_f"], entry["c2_f"], 6e9,
                                       int(plan_a_loop.plan.division), float(plan_a_loop.plan.reference_hz))
    print(f"ss at 6 GHz/V: crossover {crossover / 1e6:.4f} MHz, margin by hand {margin:.3f} degrees, "
          f"tool {entry['margin_high_deg']:.3f} degrees")
    assert entry["crossover_high_hz"] == pytest.approx(crossover, rel=1e-6)
    assert entry["margin_high_deg"] == pytest.approx(margin, abs=0.01)


def test_margin_holds_at_every_corner(plan_a_loop):
    table = plan_a_loop.drawn.corner_margins
    assert sorted(table) == ["ff", "ss", "tt"]
    for name, entry in table.items():
        assert entry["least_margin_deg"] >= loop.MARGIN_MIN_DEG, name
    assert plan_a_loop.drawn.least_margin_deg == min(entry["least_margin_deg"] for entry in table.values())
    assert table["ss"]["r_ohm"] > table["tt"]["r_ohm"] > table["ff"]["r_ohm"]


@pytest.mark.parametrize("margins, expected", [
    ({"tt": 50.0, "ss": 44.0, "ff": 55.0}, "ss"),
    ({"tt": 50.0, "ss": 55.0, "ff": 44.0}, "ff"),
    ({"tt": 44.0, "ss": 44.0, "ff": 55.0}, "tt"),
])
def test_least_corner_in_both_orders(margins, expected):
    table = {name: {"least_margin_deg": value} for name, value in margins.items()}
    assert loop.least_corner(table)[0] == expected


def test_least_corner_of_nothing_fails():
    with pytest.raises(loop.LoopError):
        loop.least_corner({})
    with pytest.raises(loop.LoopError):
        loop.corner_margins({}, 50, 50e6)


@pytest.mark.parametrize("corners", [
    ((1.1, 1.1, 1.1),),
    ((1.0, 1.0, 1.0), (1.0, -1.0, 1.0)),
    ((1.0, 1.0, 1.0), (1.0, float("nan"), 1.0)),
    ((1.0, 1.0, 1.0), (1.0, 1.0)),
])
def test_bad_corner_factors_fail(corners):
    with pytest.raises(loop.LoopError):
        loop.size_loop(10e-6, 50, 50e6, 2.5e9, 1.2, corners=corners)


def test_slow_corner_takes_margin_that_tt_alone_would_not():
    # The ss factors of plan a's filter: R and C about 12 % and 10 % high
    nominal = loop.size_loop(10e-6, 50, 50e6, 2.5e9, 1.2)
    cornered = loop.size_loop(10e-6, 50, 50e6, 2.5e9, 1.2, corners=((1.0, 1.0, 1.0), (1.0045, 1.1215, 1.1001)))
    slow = loop.corner_margins({"ss": (1.0045 * 10e-6, 1.1215 * nominal.r_ohm, 1.1001 * nominal.c1_f,
                                       1.1001 * nominal.c2_f)}, 50, 50e6)
    assert slow["ss"]["least_margin_deg"] < loop.MARGIN_MIN_DEG
    assert cornered.capacitance_f > nominal.capacitance_f
