# ------------------------------------------------------------------------------
# test_plan.py    Frequency plan checks and derived values
# ------------------------------------------------------------------------------
from fractions import Fraction

import pytest

from lagoon import plan
from conftest import CASES, ROOT

PLANS = CASES / "plans"

# ==============================================================================
# Cases just past each range edge, and just inside where one can pass
# ==============================================================================
FAILING = {
    "rf_below":           ("rf_ghz",                "outside 500 MHz to 6000 MHz"),
    "rf_above":           ("rf_ghz",                "outside 500 MHz to 6000 MHz"),
    "lo_below":           ("lo_ghz",                "outside 500 MHz to 6000 MHz"),
    "lo_above":           ("lo_ghz",                "outside 500 MHz to 6000 MHz"),
    "reference_below":    ("reference_mhz",         "outside 10 MHz to 200 MHz"),
    "reference_above":    ("reference_mhz",         "outside 10 MHz to 200 MHz"),
    "if_below":           ("rf_ghz, lo_ghz",        "IF of 49.99 MHz is below 50 MHz"),
    "if_above":           ("rf_ghz, lo_ghz",        "IF of 600.1 MHz is above 600 MHz"),
    "if_above_low_side":  ("rf_ghz, lo_ghz",        "IF of 500.1 MHz is above 0.2 of the LO"),
    "if_above_high_side": ("rf_ghz, lo_ghz",        "IF of 500.1 MHz is above 0.2 of the LO"),
    "division_fraction":  ("reference_mhz, lo_ghz", "is not a whole number"),
    "frame_below":        ("rf_ghz, lo_ghz",        "common frame of 49 MHz is below 50 MHz"),
    "unknown_key":        ("if_mhz",                "unknown key"),
    "text_value":         ("rf_ghz",                "is not a number"),
    "boolean_value":      ("rf_ghz",                "is not a number"),
    "nan_value":          ("rf_ghz",                "is not a finite number"),
    "missing_key":        ("lo_ghz",                "missing"),
    "garbled":            ("-",                     "not valid TOML"),
    "binary":             ("-",                     "can't be read"),
}

PASSING = ["rf_low_edge", "rf_high_edge", "lo_low_edge", "lo_high_edge", "reference_low_edge",
           "reference_high_edge", "if_high_edge", "frame_edge", "if_low_edge", "if_600_edge"]


@pytest.mark.parametrize("case", sorted(FAILING))
def test_bad_plan_names_file_and_key(case):
    key, reason = FAILING[case]
    path = PLANS / f"{case}.toml"
    with pytest.raises(plan.PlanError) as caught:
        plan.load(path)
    assert caught.value.key == key
    assert reason in caught.value.reason
    assert str(caught.value).startswith(f"{path}: {key}: ")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("case", PASSING)
def test_edge_plan_passes(case):
    plan.load(PLANS / f"{case}.toml")


def test_missing_file(tmp_path):
    with pytest.raises(plan.PlanError, match="no such file"):
        plan.load(tmp_path / "absent.toml")


# ==============================================================================
# Image spacing, which no plan inside the IF range can break
# ==============================================================================
MHZ = Fraction(10**6)


def test_image_one_if_from_rf():
    plan.check_image("x.toml", 1000 * MHZ, 1100 * MHZ, 100 * MHZ)
    with pytest.raises(plan.PlanError, match="closer than one IF to the RF"):
        plan.check_image("x.toml", 1000 * MHZ, Fraction(10999, 10) * MHZ, 100 * MHZ)


def test_image_one_if_from_if():
    plan.check_image("x.toml", 1000 * MHZ, 200 * MHZ, 100 * MHZ)
    with pytest.raises(plan.PlanError, match="closer than one IF to the IF"):
        plan.check_image("x.toml", 1000 * MHZ, Fraction(1999, 10) * MHZ, 100 * MHZ)


# ==============================================================================
# Shipped plans against a hand calculation
# ==============================================================================
def test_plan_a():
    derived = plan.load(ROOT / "plans" / "a.toml").summary()
    assert derived["if_hz"] == 300e6
    assert derived["image_hz"] == 2.2e9
    assert derived["lo_side"] == "low"
    assert derived["division"] == 50
    assert derived["frame_hz"] == 100e6


def test_plan_b():
    derived = plan.load(ROOT / "plans" / "b.toml").summary()
    assert derived["if_hz"] == 200e6
    assert derived["image_hz"] == 3.9e9
    assert derived["lo_side"] == "high"
    assert derived["division"] == 74
    assert derived["frame_hz"] == 100e6


def test_common_frame_of_fractional_frequencies():
    assert plan.common_frame_hz(Fraction(2800100000), Fraction(2500000000)) == 100000
    assert plan.common_frame_hz(Fraction(1, 2), Fraction(1, 3)) == Fraction(1, 6)


# ==============================================================================
# Command line: exit status 2, one line, nothing written
# ==============================================================================
def test_bad_plan_stops_size(run_lagoon, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "sizes.json").write_text("earlier\n")
    result = run_lagoon("size", PLANS / "frame_below.toml", "--out", out)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "frame_below.toml: rf_ghz, lo_ghz: common frame" in lines[0]
    assert sorted(path.name for path in out.iterdir()) == ["sizes.json"]
    assert (out / "sizes.json").read_text() == "earlier\n"


def test_missing_plan_stops_size(run_lagoon, tmp_path):
    result = run_lagoon("size", tmp_path / "absent.toml", "--out", tmp_path / "out")
    assert result.returncode == 2
    assert "absent.toml: -: no such file" in result.stderr
    assert not (tmp_path / "out").exists()
