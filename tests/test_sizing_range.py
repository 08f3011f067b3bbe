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


def test_coupling_split_at_the_if_edge(run_lagoon, tmp_path):
    result = run_lagoon("size", CASES / "plans" / "if_600_edge.toml", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "set coupling_count     2" in (tmp_path / "out" / "sizes.tcl").read_text()


def test_misses_are_listed():
    pending = (CASES.parent.parent / "signoff" / "pending").read_text().split()
    for row in MISSES.values():
        assert row in pending
