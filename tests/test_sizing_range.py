# ------------------------------------------------------------------------------
# test_sizing_range.py    Plans at the range edges through sizing
# ------------------------------------------------------------------------------
import pytest

from lagoon import devices, plan, sizing, switch
from conftest import CASES

# Plans in range that can't be sized stay here as listed misses
MISSES = {}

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
    assert design.mismatch_db.min() >= 43.0
    print(f"{case}: switch {design.switch.width_um} um, {design.switch.coupling_count} coupling squares "
          f"of {design.switch.coupling_side_um} um, R1 {design.filter.r1_ohm:.0f} ohm, "
          f"block estimate {sizing.area(design)[1]:.0f} um2")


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
    for row in MISSES.values():
        assert row in pending
