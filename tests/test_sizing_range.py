# ------------------------------------------------------------------------------
# test_sizing_range.py    Plans at the range edges through sizing
# ------------------------------------------------------------------------------
import pytest

from lagoon import devices, plan, pll, pump, sizing, switch
from conftest import CASES

# Plans in range that can't be sized stay here as listed misses
MISSES = {}
PLL_MISSES = {"reference_low_edge": "miss:sizing:loop_reference_10mhz",
              "reference_12_5mhz":  "miss:sizing:loop_reference_12_5mhz"}

CASES_IN_RANGE = ["rf_low_edge", "rf_high_edge", "lo_low_edge", "lo_high_edge", "reference_low_edge",
                  "reference_high_edge", "if_high_edge", "frame_edge", "if_low_edge", "if_600_edge"]


def listed(case):
    if case in MISSES:
        reason = f"listed miss {MISSES[case]} in signoff/pending"
        return pytest.param(case, marks=pytest.mark.xfail(reason=reason, strict=True, raises=sizing.DesignError))
    return case


@pytest.mark.parametrize("case", [listed(case) for case in CASES_IN_RANGE])
def test_plan_in_range_is_sized(case):
    frequency_plan = plan.load(CASES / "plans" / f"{case}.toml")
    design = sizing.size(devices.load_switch_data(), devices.load_passive_data(), frequency_plan)
    assert design.switch.source_ohm <= switch.SOURCE_OVER_R1 * design.filter.r1_ohm
    assert design.percentile_db >= 43.0
    assert design.width_rejections[design.filter.geometry.width_um] == design.percentile_db
    print(f"{case}: switch {design.switch.width_um} um, {design.switch.coupling_count} coupling squares "
          f"of {design.switch.coupling_side_um} um, R1 {design.filter.r1_ohm:.0f} ohm, "
          f"width {design.filter.geometry.width_um} um, 2.5th percentile {design.percentile_db:.2f} dB, "
          f"worst of 40 {design.mismatch_db.min():.2f} dB, "
          f"device area {sizing.area(design):.0f} um2")


def pll_listed(case):
    if case in PLL_MISSES:
        reason = f"listed miss {PLL_MISSES[case]} in signoff/pending"
        return pytest.param(case, marks=pytest.mark.xfail(reason=reason, strict=True, raises=pll.PllError))
    return case


@pytest.mark.parametrize("case", [pll_listed(case) for case in CASES_IN_RANGE + ["reference_12_5mhz"]])
def test_plan_in_range_sizes_its_loop(case):
    frequency_plan = plan.load(CASES / "plans" / f"{case}.toml")
    design = pll.size(pump.load_stack_data(), devices.load_passive_data(), frequency_plan)
    drawn = design.drawn
    print(f"{case}: N = {int(frequency_plan.division)}, {design.pump.current_a * 1e6:g} uA, "
          f"R {design.geometry.r_ohm / 1e3:.1f} kohm, C1 {design.geometry.c1_f * 1e12:.2f} pF, "
          f"least margin {drawn.least_margin_deg:.2f} degrees, lock {drawn.lock_time_us['low']:.2f} us")
    assert pll.loop.holds(drawn) is None


# Lock takes about 60 reference cycles at 1 GHz/V, so a 12 MHz reference misses
# the 5 us target.
def test_reference_just_below_the_lock_floor(run_lagoon, tmp_path):
    result = run_lagoon("size", CASES / "plans" / "reference_12mhz.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "locks within 5 us" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out" / "sizes.json").exists()


def test_coupling_holds_ten_gates_at_the_if_edge(run_lagoon, tmp_path):
    result = run_lagoon("size", CASES / "plans" / "if_600_edge.toml", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    import json
    mixer = json.loads((tmp_path / "out" / "sizes.json").read_text())["ring_mixer"]
    assert mixer["coupling_f"] >= 10 * max(mixer["gate_max_f"].values())
    assert mixer["coupling_width_um"] <= 30.0
    print(f"600 MHz IF: {mixer['coupling_count']} coupling squares of {mixer['coupling_width_um']} um, "
          f"switch {mixer['switch_width_um']} um")


def test_misses_are_listed():
    pending = (CASES.parent.parent / "signoff" / "pending").read_text().split()
    for row in list(MISSES.values()) + list(PLL_MISSES.values()):
        assert row in pending
