# ------------------------------------------------------------------------------
# test_sizing_range.py    Plans at the range edges through sizing
# ------------------------------------------------------------------------------
import pytest

from lagoon import devices, plan, switch
from conftest import CASES

# Plans with an IF above about 310 MHz pass every range but need a coupling
# capacitor larger than one 30 um cap_cmim. Each stays as a listed miss.
MISSES = {
    "rf_high_edge": "miss:sizing:rf_high_edge",
    "lo_high_edge": "miss:sizing:lo_high_edge",
    "if_high_edge": "miss:sizing:if_high_edge",
    "frame_edge":   "miss:sizing:frame_edge",
}

CASES_IN_RANGE = ["rf_low_edge", "rf_high_edge", "lo_low_edge", "lo_high_edge", "reference_low_edge",
                  "reference_high_edge", "if_high_edge", "frame_edge"]


def listed(case):
    if case in MISSES:
        reason = f"listed miss {MISSES[case]} in signoff/pending"
        return pytest.param(case, marks=pytest.mark.xfail(reason=reason, strict=True, raises=switch.SizingError))
    return case


@pytest.mark.parametrize("case", [listed(case) for case in CASES_IN_RANGE])
def test_plan_in_range_is_sized(case):
    frequency_plan = plan.load(CASES / "plans" / f"{case}.toml")
    sizes = switch.size(devices.load_switch_data(), frequency_plan)
    assert sizes.source_ohm <= switch.SOURCE_OVER_R1 * sizes.r1_ohm


def test_unsizable_plan_says_why(run_lagoon, tmp_path):
    result = run_lagoon("size", CASES / "plans" / "if_high_edge.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "IF 500 MHz allows an R_eff of 13.7 ohm at most" in result.stderr
    assert "over the 30 um limit" in result.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_misses_are_listed():
    pending = (CASES.parent.parent / "signoff" / "pending").read_text().split()
    for row in MISSES.values():
        assert row in pending
