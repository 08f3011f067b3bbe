# ------------------------------------------------------------------------------
# test_pump.py    Charge pump sizing rule and its data
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import replace

import numpy
import pytest

from lagoon import devices, pump
from conftest import committed_data, write_data

DATA = pump.load_stack_data()


@pytest.fixture(scope="module")
def sized(passive):
    return pump.size(DATA, passive, 10e-6)


# ==============================================================================
# Sizing rule
# ==============================================================================
def test_sized_pump_holds_the_target(sized):
    assert sized.total_pct <= pump.MISMATCH_TARGET_PCT
    assert sized.total_pct == pytest.approx(max(sized.systematic_pct.values()) + sized.random_worst_pct)
    assert sized.leakage_fraction < pump.LEAKAGE_TARGET


def test_smaller_sources_miss_the_target(sized, passive):
    draws = pump.normal_draws()
    area = pump.source_area(sized.sources)
    for sources in pump.candidates(DATA):
        if pump.source_area(sources) < area:
            assert pump.evaluate(DATA, sources, 10e-6, draws)[0] > pump.MISMATCH_TARGET_PCT, sources


def test_r7_source_is_refused(sized, passive):
    # 40 um by 1 um at 50 uA is W/L 8 at the characterised density, 1 um long
    r7 = pump.Sources(8.0, 1.0, sized.sources.p_ratio, sized.sources.p_length_um)
    total, mismatch, _, random = pump.evaluate(DATA, r7, 50e-6, pump.normal_draws())
    print(f"R7 source: ss systematic {mismatch['ss']:.2f} %, random {random:.2f} %, total {total:.2f} %")
    assert total > pump.MISMATCH_TARGET_PCT
    with pytest.raises(pump.PumpError, match="within 1.5 %"):
        pump.size(DATA, passive, 50e-6, choices=[r7])


def test_target_just_met_and_just_missed(monkeypatch, passive, sized):
    target = sized.total_pct
    monkeypatch.setattr(pump, "MISMATCH_TARGET_PCT", target * (1 + 1e-6))
    assert pump.size(DATA, passive, 10e-6, choices=[sized.sources]).total_pct == pytest.approx(target)
    monkeypatch.setattr(pump, "MISMATCH_TARGET_PCT", target * (1 - 1e-6))
    with pytest.raises(pump.PumpError):
        pump.size(DATA, passive, 10e-6, choices=[sized.sources])


@pytest.mark.parametrize("factor, refused", [(0.999, False), (1.001, True)])
def test_leakage_just_past_its_target(passive, sized, factor, refused):
    per_um = pump.LEAKAGE_TARGET / DATA.switch_um_per_a * factor
    data = replace(DATA, leakage_a_per_um={"n": per_um / 2, "p": per_um / 2})
    if refused:
        with pytest.raises(pump.PumpError, match="off leakage"):
            pump.size(data, passive, 10e-6, choices=[sized.sources])
    else:
        assert pump.size(data, passive, 10e-6, choices=[sized.sources]).leakage_fraction < pump.LEAKAGE_TARGET


@pytest.mark.parametrize("current", [9.99e-6, 100.01e-6])
def test_current_outside_its_range(passive, current):
    with pytest.raises(pump.PumpError, match="10 to 100 uA"):
        pump.size(DATA, passive, current)


def test_widths_scale_with_the_current(passive, sized):
    larger = pump.size(DATA, passive, 40e-6, choices=[sized.sources])
    for name in ("nsrc", "psrc", "ncas", "pcas", "nswitch"):
        assert larger.devices[name]["width_um"] == pytest.approx(4 * sized.devices[name]["width_um"], rel=2e-3)
    assert larger.bias["nbias"]["ohm"] == pytest.approx(sized.bias["nbias"]["ohm"] / 4)


# ==============================================================================
# Dump follower and its capacitor
# ==============================================================================
def test_follower_devices_in_the_table(sized):
    for name, count in pump.FOLLOWER_COUNTS.items():
        um_per_a, length = pump.FOLLOWER[name]
        entry = sized.devices[name]
        assert entry["count"] == count
        assert entry["length_um"] == length
        assert entry["width_um"] == pytest.approx(um_per_a * 10e-6, abs=0.01)
        assert entry["width_um"] / entry["fingers"] <= DATA.finger_max_um + 1e-9


def test_follower_widths_scale_with_the_current(passive, sized):
    larger = pump.size(DATA, passive, 40e-6, choices=[sized.sources])
    for name in pump.FOLLOWER:
        assert larger.devices[name]["width_um"] == pytest.approx(4 * sized.devices[name]["width_um"], rel=2e-3)


def test_compensation_capacitor(passive, sized):
    side = pump.COMPENSATION_SIDE_UM
    assert sized.capacitor["width_um"] == sized.capacitor["length_um"] == side
    assert sized.capacitor["f"] == pytest.approx(passive.cmim_capacitance(side, side, "tt"))


# ==============================================================================
# Mismatch samples against a hand calculation
# ==============================================================================
def test_sample_errors_at_one_draw(sized):
    draws = numpy.array([[1.0, -1.0, 2.0, 0.5, -0.5]])
    n_sigma, p_sigma = pump.device_sigmas(DATA, sized.sources, 10e-6)
    up, down = pump.sample_errors(DATA, sized.sources, 10e-6, draws)
    assert down[0] == pytest.approx(-2 * n_sigma)
    assert up[0] == pytest.approx((1 + n_sigma) * (1 - p_sigma) - 1)


def test_device_sigma_falls_with_the_root_of_the_current(sized):
    small = pump.device_sigmas(DATA, sized.sources, 10e-6)
    large = pump.device_sigmas(DATA, sized.sources, 40e-6)
    assert large[0] == pytest.approx(small[0] / 2)
    assert large[1] == pytest.approx(small[1] / 2)


@pytest.mark.parametrize("order", [(0.02, -0.01), (-0.01, 0.02)])
def test_worst_sample_in_both_orders(monkeypatch, sized, order):
    errors = numpy.array(order)
    monkeypatch.setattr(pump, "sample_errors", lambda *arguments: (errors, numpy.zeros(2)))
    assert pump.random_worst_pct(DATA, sized.sources, 10e-6, None) == pytest.approx(2.0)


# ==============================================================================
# Currents from the stack data
# ==============================================================================
def test_mismatch_pct_against_a_hand_calculation():
    assert pump.mismatch_pct(numpy.array(1.02), numpy.array(1.0)) == pytest.approx(100 * 0.02 / 1.01)
    assert pump.mismatch_pct(numpy.array(1.0), numpy.array(1.02)) == pytest.approx(100 * 0.02 / 1.01)


def test_up_is_the_nmos_leg_times_the_pmos_ratio(sized):
    sources = sized.sources
    i, j = DATA.index(sources.p_ratio, sources.p_length_um)
    middle = DATA.out_v["tt"].size // 2
    pcas = DATA.reference_v["tt"]["p"][i, j, middle]
    up, down = pump.currents(DATA, sources, "tt", 0.6)
    expected = (DATA.ratio_over("n", "tt", sources.n_ratio, sources.n_length_um, pcas)
                * DATA.ratio_over("p", "tt", sources.p_ratio, sources.p_length_um, 0.6))
    assert up == pytest.approx(expected)
    assert down == pytest.approx(DATA.ratio_over("n", "tt", sources.n_ratio, sources.n_length_um, 0.6))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_systematic_picks_the_worst_point(sized, corner):
    volts = pump.window(DATA, corner)
    up, down = pump.currents(DATA, sized.sources, corner, volts)
    mismatch, _ = pump.systematic(DATA, sized.sources)
    assert mismatch[corner] == pytest.approx(pump.mismatch_pct(up, down).max())
    assert volts[0] == pytest.approx(0.25 * DATA.vdd[corner], abs=1e-6)
    assert volts[-1] == pytest.approx(0.75 * DATA.vdd[corner], abs=1e-6)


def test_geometry_outside_the_grid():
    with pytest.raises(devices.DeviceDataError, match="not a characterised stack"):
        DATA.index(5.0, 1.0)
    with pytest.raises(devices.DeviceDataError, match="outside the characterised"):
        DATA.ratio_over("n", "tt", 4.0, 1.0, 0.1)


# ==============================================================================
# Data file that can't be read
# ==============================================================================
def test_missing_file(tmp_path):
    with pytest.raises(devices.DeviceDataError, match="no device data"):
        pump.load_stack_data(tmp_path / "none.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "data.json"
    path.write_text("{ not json")
    with pytest.raises(devices.DeviceDataError, match="can't be read"):
        pump.load_stack_data(path)


def test_missing_section(tmp_path):
    raw = committed_data()
    del raw["charge_pump"]
    with pytest.raises(devices.DeviceDataError, match="no charge_pump"):
        pump.load_stack_data(write_data(tmp_path, raw))


def test_current_table_of_the_wrong_shape(tmp_path):
    raw = committed_data()
    raw["charge_pump"]["corners"]["ss"]["n"]["current_a"].pop()
    with pytest.raises(devices.DeviceDataError, match="not of shape"):
        pump.load_stack_data(write_data(tmp_path, raw))


def test_current_not_finite(tmp_path):
    raw = committed_data()
    raw["charge_pump"]["corners"]["ff"]["p"]["current_a"][0][0][3] = math.inf
    text = json.dumps(raw)
    path = tmp_path / "data.json"
    path.write_text(text)
    with pytest.raises(devices.DeviceDataError, match="not finite"):
        pump.load_stack_data(path)


def test_current_not_positive(tmp_path):
    raw = committed_data()
    raw["charge_pump"]["corners"]["tt"]["n"]["current_a"][1][1][0] = -1e-6
    with pytest.raises(devices.DeviceDataError, match="not positive"):
        pump.load_stack_data(write_data(tmp_path, raw))
