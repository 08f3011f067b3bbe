# ------------------------------------------------------------------------------
# test_filter.py    Filter sizing, mismatch and fault predictions
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from lagoon import polyphase, sizing, switch
from lagoon import filter as polyfilter
from conftest import ROOT, design_of


@pytest.fixture(scope="module", params=["a", "b"])
def design(request):
    return design_of(request.param)


# ==============================================================================
# Stagger
# ==============================================================================
def test_stagger_is_equiripple(design):
    # The optimum sits where the ends of the spread and the trough between the
    # notches are equal; moving either pole lowers the least figure.
    filter_sizes = design.filter
    best = filter_sizes.least_ideal_db
    for ratio_1, ratio_2 in ((1.01, 1.0), (0.99, 1.0), (1.0, 1.01), (1.0, 0.99)):
        moved = polyfilter.least_rejection(filter_sizes.ratio_1 * ratio_1, filter_sizes.ratio_2 * ratio_2,
                                           filter_sizes.factors)
        assert moved < best


def test_poles_straddle_the_if(design):
    filter_sizes = design.filter
    assert min(filter_sizes.ratio_1, filter_sizes.ratio_2) < 1.0 < max(filter_sizes.ratio_1, filter_sizes.ratio_2)
    assert 40.0 < filter_sizes.least_ideal_db < 50.0


def test_spread_comes_from_the_device_data(design, passive):
    geometry = design.filter.geometry
    factors = polyfilter.corner_factors(passive, geometry)
    ss = (passive.rppd_resistance(geometry.width_um, geometry.r1_length_um, "ss")
          / passive.rppd_resistance(geometry.width_um, geometry.r1_length_um, "tt")
          * passive.cmim_capacitance(geometry.cap_side_um, geometry.cap_side_um, "ss")
          / passive.cmim_capacitance(geometry.cap_side_um, geometry.cap_side_um, "tt"))
    assert factors["ss"][0] * factors["ss"][2] == pytest.approx(ss)
    low, high = polyfilter.spread_range(factors)
    assert 0.75 < low < 0.9 and 1.15 < high < 1.3


def test_unknown_order_is_refused(design):
    with pytest.raises(polyfilter.FilterError, match="unknown pole order"):
        polyfilter.stagger(design.filter.factors, "sideways")


# ==============================================================================
# Simplex search against scipy
# ==============================================================================
def rosenbrock(point):
    return float(100.0 * (point[1] - point[0] ** 2) ** 2 + (1.0 - point[0]) ** 2)


def least_cost(design, order):
    """The stagger's cost: the least rejection of the design's spread, with the other order barred."""
    factors = design.filter.factors

    def cost(point):
        first, second = numpy.exp(point)
        if (first < second) != (order == "low_first"):
            return 1e3
        return -float(polyfilter.least_rejection(first, second, factors))
    return cost


def counted(function):
    calls = []

    def wrapped(point):
        calls.append(numpy.array(point))
        return function(point)
    return wrapped, calls


@pytest.mark.parametrize("start", [(-1.2, 1.0), (0.0, 0.5), (2.0, 2.0)])
def test_simplex_search_takes_the_steps_of_scipy(start):
    scipy_optimize = pytest.importorskip("scipy.optimize")
    ours, our_calls = counted(rosenbrock)
    theirs, their_calls = counted(rosenbrock)
    point, value = polyfilter.simplex_minimum(ours, start, 1e-5, 1e-6, 2000)
    result = scipy_optimize.minimize(theirs, start, method="Nelder-Mead",
                                     options={"xatol": 1e-5, "fatol": 1e-6, "maxiter": 2000})
    assert len(our_calls) == len(their_calls)
    assert all(numpy.array_equal(mine, other) for mine, other in zip(our_calls, their_calls))
    assert numpy.array_equal(point, result.x) and value == result.fun


@pytest.mark.parametrize("order, start", [("low_first", (-0.2, 0.1)), ("high_first", (0.15, -0.15)),
                                          ("low_first", (0.1, -0.1))])
def test_simplex_search_of_the_poles_matches_scipy(design, order, start):
    # The last start lies in the barred order, where the cost is flat
    scipy_optimize = pytest.importorskip("scipy.optimize")
    cost = least_cost(design, order)
    point, value = polyfilter.simplex_minimum(cost, start, 1e-5, 1e-6, 2000)
    result = scipy_optimize.minimize(cost, start, method="Nelder-Mead",
                                     options={"xatol": 1e-5, "fatol": 1e-6, "maxiter": 2000})
    assert numpy.array_equal(point, result.x) and value == result.fun


# ==============================================================================
# Capacitor rule
# ==============================================================================
def test_capacitor_is_the_smallest_within_the_loss(design):
    filter_sizes = design.filter
    rule = polyfilter.RULE_PARASITIC_F
    smallest = polyfilter.smallest_capacitance(filter_sizes.if_hz, filter_sizes.ratio_1, filter_sizes.ratio_2,
                                               filter_sizes.factors, rule)
    losses = polyfilter.gain_loss_db(filter_sizes.if_hz, filter_sizes.ratio_1, filter_sizes.ratio_2, smallest,
                                     filter_sizes.factors, rule)
    assert max(losses.values()) == pytest.approx(polyfilter.GAIN_LOSS_DB, abs=1e-3)
    below = polyfilter.gain_loss_db(filter_sizes.if_hz, filter_sizes.ratio_1, filter_sizes.ratio_2, 0.98 * smallest,
                                    filter_sizes.factors, rule)
    assert max(below.values()) > polyfilter.GAIN_LOSS_DB
    assert filter_sizes.capacitance_f >= smallest
    assert 200e-15 < filter_sizes.capacitance_f < 260e-15


def test_capacitor_keeps_the_rule_allowance(design):
    # The rule's 5 fF on every node gives 226.7 fF.  The drawn wiring, most of
    # it on IN, would ask for more, and the block would then outgrow its box.
    filter_sizes = design.filter
    arguments = (filter_sizes.if_hz, filter_sizes.ratio_1, filter_sizes.ratio_2, filter_sizes.factors)
    rule = polyfilter.smallest_capacitance(*arguments, polyphase.Parasitic(5e-15, 5e-15, 5e-15))
    drawn = polyfilter.smallest_capacitance(*arguments, filter_sizes.parasitic)
    assert polyfilter.RULE_PARASITIC_F == 5e-15
    assert rule * 1e15 == pytest.approx(226.7, rel=0.01)
    assert filter_sizes.capacitance_f == pytest.approx(rule, rel=0.01)
    assert drawn > 1.1 * rule
    assert filter_sizes.parasitic.in_f > 5.0 * 5e-15


def test_resistors_set_the_poles(design):
    filter_sizes = design.filter
    for resistance, pole in ((filter_sizes.r1_ohm, filter_sizes.pole_1_hz), (filter_sizes.r2_ohm, filter_sizes.pole_2_hz)):
        assert 1.0 / (2.0 * math.pi * resistance * filter_sizes.capacitance_f) == pytest.approx(pole, rel=1e-9)


def test_drawn_resistors_hold_their_values(design, passive):
    geometry = design.filter.geometry
    for resistance, length in ((design.filter.r1_ohm, geometry.r1_length_um),
                               (design.filter.r2_ohm, geometry.r2_length_um)):
        drawn = passive.rppd_resistance(geometry.width_um, length, "tt")
        assert resistance <= drawn < resistance * 1.01


# ==============================================================================
# Source rule, with R1 from the filter
# ==============================================================================
def test_source_within_a_tenth_of_r1(design, data, passive):
    limit = switch.SOURCE_OVER_R1 * design.filter.r1_ohm
    assert design.switch.source_ohm <= limit
    smaller = switch.evaluate(data, passive, design.plan, design.switch.fingers - 1, design.filter.r1_ohm)
    assert smaller.source_ohm > limit


# ==============================================================================
# Mismatch
# ==============================================================================
def test_percentile_meets_the_target_at_the_narrowest_width(design):
    assert design.sizing_db.size == polyfilter.SIZING_DRAWS == 400
    assert design.percentile_db == numpy.percentile(design.sizing_db, 2.5, method="linear")
    assert design.percentile_db >= polyfilter.MISMATCH_TARGET_DB
    width = design.filter.geometry.width_um
    assert design.width_rejections[width] == design.percentile_db
    narrower = round(width - polyfilter.WIDTH_STEP_UM, 3)
    if narrower >= polyfilter.WIDTH_MIN_UM:
        assert design.width_rejections[narrower] < polyfilter.MISMATCH_TARGET_DB


def test_worst_of_forty_is_of_the_first_forty_draws(design, data, passive):
    assert design.mismatch_db.size == polyfilter.MISMATCH_SAMPLES == 40
    assert numpy.array_equal(design.mismatch_db, design.sizing_db[:40])
    alone = sizing.mismatch_run(data, passive, design.filter, design.switch, design.swapped,
                                polyfilter.normal_draws(40))
    assert alone == pytest.approx(design.mismatch_db, abs=1e-9)


def test_mismatch_draws_are_repeatable():
    assert numpy.array_equal(polyfilter.normal_draws(), polyfilter.normal_draws())
    assert polyfilter.normal_draws().shape == (400, 24)


def test_first_forty_draws_are_the_forty_draw_set():
    draws = polyfilter.normal_draws()
    assert numpy.array_equal(polyfilter.compared_samples(draws), polyfilter.normal_draws(40))


def test_tt_fault_takes_the_first_forty_draws(design, data, passive):
    resistor = polyfilter.worst_fault(design.faults)[0]
    scale = polyfilter.fault_scale(polyphase.RESISTORS.index(resistor))
    samples = sizing.mismatch_run(data, passive, design.filter, design.switch, design.swapped,
                                  polyfilter.normal_draws(40), resistor_fault=scale)
    assert sizing.fault_at_tt(design, data, passive, resistor)[1] == pytest.approx(samples.min(), abs=1e-9)


# ==============================================================================
# Percentile of the draws
# ==============================================================================
def spread_around(value, first=0):
    """400 rejections whose 2.5th percentile is exactly value, nine of them 5 dB below it."""
    ordered = numpy.concatenate([numpy.full(9, value - 5.0), numpy.full(2, value), value + 0.1 * numpy.arange(389)])
    return numpy.roll(ordered, first)


@pytest.mark.parametrize("rejections", [numpy.arange(400.0), numpy.arange(400.0)[::-1],
                                        numpy.random.default_rng(7).permutation(400).astype(float)])
def test_percentile_is_linear_between_samples(rejections):
    # Rank 0.025 * 399 = 9.975 lies between the 10th and 11th least sample
    assert polyfilter.sizing_percentile(rejections) == pytest.approx(9.975, abs=1e-12)


@pytest.mark.parametrize("first", [0, 200])
def test_percentile_is_not_the_worst(first):
    rejections = spread_around(43.0, first)
    assert polyfilter.sizing_percentile(rejections) == 43.0
    assert polyfilter.sizing_percentile(rejections[::-1]) == 43.0
    assert rejections.min() == 38.0


def test_percentile_keeps_a_sample_without_image():
    rejections = spread_around(43.0)
    rejections[-1] = math.inf
    assert polyfilter.sizing_percentile(rejections) == 43.0


def test_percentile_of_nothing():
    with pytest.raises(polyfilter.FilterError, match="no mismatch samples to take the 2.5th percentile"):
        polyfilter.sizing_percentile([])


def test_percentile_with_a_nan_sample():
    rejections = spread_around(43.0)
    rejections[17] = math.nan
    with pytest.raises(polyfilter.FilterError, match=r"1 of 400 mismatch samples give no image rejection \(NaN\)"):
        polyfilter.sizing_percentile(rejections)


# ==============================================================================
# Width search on given percentiles
# ==============================================================================
def search(design, monkeypatch, figures, draws=None):
    """Width search on rejections whose percentile at each width is given."""
    def rejections(trial, sources, draws):
        return spread_around(figures[round(trial.geometry.width_um, 3)], first=len(draws) // 3)

    monkeypatch.setattr(polyfilter, "mismatch_rejections", rejections)
    draws = polyfilter.normal_draws() if draws is None else draws
    return sizing.resistor_width(design.filter.passive, design.filter, None, draws)


def grid(*values):
    widths = [round(polyfilter.WIDTH_MIN_UM + k * polyfilter.WIDTH_STEP_UM, 3) for k in range(36)]
    return dict(zip(widths, list(values) + [values[-1]] * (len(widths) - len(values))))


def test_width_steps_past_a_percentile_just_under_the_target(design, monkeypatch):
    target = polyfilter.MISMATCH_TARGET_DB
    geometry, tried = search(design, monkeypatch, grid(target - 0.01, target))
    assert geometry.width_um == 0.6
    assert tried == {0.5: target - 0.01, 0.6: target}


def test_width_takes_a_percentile_exactly_at_the_target(design, monkeypatch):
    geometry, tried = search(design, monkeypatch, grid(polyfilter.MISMATCH_TARGET_DB, 50.0))
    assert geometry.width_um == 0.5
    assert list(tried) == [0.5]


@pytest.mark.parametrize("figures, width", [((40.0, 44.0, 42.0, 45.0), 0.6), ((40.0, 42.0, 44.0, 42.0), 0.7)])
def test_width_is_the_narrowest_that_meets(design, monkeypatch, figures, width):
    assert search(design, monkeypatch, grid(*figures))[0].width_um == width


@pytest.mark.parametrize("figures, best", [((41.0, 42.5, 42.0), "42.50 dB at 0.6 um"),
                                           ((42.5, 41.0, 40.0), "42.50 dB at 0.5 um"),
                                           (tuple(40.0 + 0.08 * k for k in range(36)), "42.80 dB at 4 um")])
def test_no_width_meets(design, monkeypatch, figures, best):
    with pytest.raises(sizing.DesignError) as raised:
        search(design, monkeypatch, grid(*figures))
    message = str(raised.value)
    assert "no rppd width up to 4 um gives a 2.5th percentile of 400 draws of 43 dB" in message
    assert f"(best {best})" in message


@pytest.mark.parametrize("draws, message", [
    (numpy.empty((0, 24)), "no mismatch draws"),
    (numpy.zeros((400, 16)), r"rows of 24 values, not an array of shape \(400, 16\)"),
    (numpy.zeros(24), r"rows of 24 values, not an array of shape \(24,\)"),
    ([["garbled"] * 24] * 3, "mismatch draws are not numbers"),
])
def test_unusable_draws(design, monkeypatch, draws, message):
    with pytest.raises(polyfilter.FilterError, match=message):
        search(design, monkeypatch, grid(50.0), draws)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_draws_not_finite(design, monkeypatch, value):
    draws = polyfilter.normal_draws()
    draws[123, 5] = value
    draws[300, 20] = value
    with pytest.raises(polyfilter.FilterError, match=r"2 of 400 mismatch draws are not finite \(first in row 123\)"):
        search(design, monkeypatch, grid(50.0), draws)


def test_mismatch_lowers_the_rejection(design):
    nominal = sizing.rejection_per_corner(design)["tt"]
    assert numpy.median(design.mismatch_db) < nominal


# ==============================================================================
# Faults
# ==============================================================================
def test_named_fault_is_a_decibel_below_the_limit(design):
    resistor, corner, value = polyfilter.worst_fault(design.faults)
    print(f"plan {design.plan.name}: {resistor} 30 % high at {corner} leaves {value:.2f} dB")
    assert value <= 29.0


def test_fault_raises_the_whole_resistance():
    scale = polyfilter.fault_scale(5)
    assert scale[5] == pytest.approx(1.3)
    assert numpy.count_nonzero(scale != 1.0) == 1


@pytest.mark.xfail(reason="listed miss miss:sizing:fault_tt in signoff/pending", strict=True)
def test_tt_fault_is_a_decibel_below_the_limit(design, data, passive):
    # The fault is planted on the resistor named over all corners; at tt the
    # deepest resistor and its worst of 40 both stay within 1 dB of the limit.
    deepest = min(row["tt"] for row in design.faults.values())
    resistor = polyfilter.worst_fault(design.faults)[0]
    nominal, worst_of_samples = sizing.fault_at_tt(design, data, passive, resistor)
    print(f"plan {design.plan.name}: deepest tt fault {deepest:.2f} dB, {resistor} at tt {nominal:.2f} dB, "
          f"worst of 40 {worst_of_samples:.2f} dB")
    assert max(deepest, worst_of_samples) <= 29.0


def test_tt_fault_miss_is_listed():
    pending = (ROOT / "signoff" / "pending").read_text().split()
    assert "miss:sizing:fault_tt" in pending


# ==============================================================================
# Sense of rotation
# ==============================================================================
def test_rejection_exceeds_forty_for_both_lo_sides(design):
    stated = "swapped" if design.plan.lo_side == "high" else "straight"
    other = "straight" if stated == "swapped" else "swapped"
    assert sizing.sequence_rejection(design, stated) > 40.0
    assert sizing.sequence_rejection(design, other) < -40.0


# ==============================================================================
# Picks of a worst, least or greatest, in both orders
# ==============================================================================
@pytest.mark.parametrize("table, expected", [
    ({"R1_0": {"tt": 30.0, "ss": 28.0}, "R2_0": {"tt": 29.0, "ss": 40.0}}, ("R1_0", "ss", 28.0)),
    ({"R1_0": {"tt": 30.0, "ss": 29.5}, "R2_0": {"tt": 29.0, "ss": 40.0}}, ("R2_0", "tt", 29.0)),
])
def test_worst_fault_in_both_orders(table, expected):
    assert polyfilter.worst_fault(table) == expected


@pytest.mark.parametrize("least, faults, expected", [
    ({"low_first": 45.0, "high_first": 45.05}, {"low_first": 29.0, "high_first": 28.5}, "high_first"),
    ({"low_first": 45.05, "high_first": 45.0}, {"low_first": 28.5, "high_first": 29.0}, "low_first"),
    ({"low_first": 45.5, "high_first": 45.0}, {"low_first": 29.0, "high_first": 28.5}, "low_first"),
    ({"low_first": 45.0, "high_first": 45.5}, {"low_first": 28.5, "high_first": 29.0}, "high_first"),
])
def test_pole_order_pick(least, faults, expected):
    class Result:
        def __init__(self, value):
            self.least_ideal_db = value

    results = {order: (None, Result(least[order]), None, None,
                       {"R1_0": {"tt": faults[order]}}) for order in least}
    assert sizing.pick_order(results) == expected


@pytest.mark.parametrize("values, name", [({"tt": 1.0, "ss": 2.0}, "tt"), ({"tt": 2.0, "ss": 1.0}, "ss")])
def test_least_pick(values, name):
    assert polyfilter.worst(values, largest=False)[0] == name


def test_pick_of_nothing():
    with pytest.raises(switch.SizingError):
        polyfilter.worst({})
