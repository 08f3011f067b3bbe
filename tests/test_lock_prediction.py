# ------------------------------------------------------------------------------
# test_lock_prediction.py    Event model against the extracted lock bench
# ------------------------------------------------------------------------------
import csv
import json

import pytest

from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"

GAINS = {"low": "1000000000.0", "high": "6000000000.0"}

# Outcomes of the comparisons on the last sign-off, kept in as listed misses
LOCK_MISSES   = {(plan, gain): "miss:sizing:lock_time_extracted" for plan in ("a", "b") for gain in GAINS}
SPUR_MISSES   = {("a",): "miss:sizing:spur_prediction", ("b",): "miss:sizing:spur_prediction"}
OFFSET_MISSES = {("a",): "miss:sizing:static_offset_prediction"}


def bench_value(values_path, row, where):
    """One value of signoff's per-run table, by row and run."""
    try:
        with open(values_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise AssertionError(f"{values_path}: no signoff values table ({error}); run signoff on the pll first")
    found = [entry for entry in rows if entry.get("row") == row and entry.get("where") == where]
    if len(found) != 1:
        raise AssertionError(f"{values_path}: {len(found)} values of {row} at {where}, one expected")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise AssertionError(f"{values_path}: {row} at {where} reads {found[0]['value']!r}, not a number") from None


def predicted(plan):
    return json.loads((ROOT / "build" / plan / "sizes.json").read_text())["loop_filter"]["predicted"]


def values(plan):
    return ROOT / "build" / "signoff" / f"pll-{plan}" / "spec" / "values.csv"


def listed(cases, misses):
    return [pytest.param(*case, marks=pytest.mark.xfail(reason=f"listed miss {misses[case]} in signoff/pending",
                                                         strict=True))
            if case in misses else pytest.param(*case) for case in cases]


# ==============================================================================
# Lock time and spur at tt
# ==============================================================================
@pytest.mark.parametrize("plan, gain", listed([(plan, gain) for plan in ("a", "b") for gain in GAINS], LOCK_MISSES))
def test_event_model_lock_time_within_twenty_percent(plan, gain):
    bench = bench_value(values(plan), "lock_time", f"tt kvco={GAINS[gain]}")
    model = predicted(plan)["lock_time_us"][gain]
    print(f"plan {plan} at {gain} gain: event model {model:.3f} us, extracted bench {bench:.3f} us")
    assert model == pytest.approx(bench, rel=0.2)


@pytest.mark.parametrize("plan", listed([("a",), ("b",)], SPUR_MISSES))
def test_predicted_spur_within_three_db(plan):
    bench = bench_value(values(plan), "ref_spur", f"tt kvco={GAINS['high']}")
    model = predicted(plan)["ref_spur_dbc"]["high"]
    print(f"plan {plan} at 6 GHz/V: predicted {model:.2f} dBc, extracted bench {bench:.2f} dBc")
    assert model == pytest.approx(bench, abs=3.0)


@pytest.mark.parametrize("plan", listed([("a",), ("b",)], OFFSET_MISSES))
def test_static_offset_within_twenty_percent(plan):
    log = ROOT / "build" / "signoff" / f"pll-{plan}" / "spec" / "lock" / f"tt_kvco_{GAINS['high']}" / "post.log"
    printed = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
    bench = float(printed["static_phase_offset_ps"])
    model = predicted(plan)["static_offset_ps"]["high"]
    print(f"plan {plan} at 6 GHz/V: event model {model:.1f} ps, extracted bench {bench:.1f} ps")
    assert model == pytest.approx(bench, rel=0.2)


def test_misses_are_listed():
    pending = (ROOT / "signoff" / "pending").read_text().split()
    for row in list(LOCK_MISSES.values()) + list(SPUR_MISSES.values()) + list(OFFSET_MISSES.values()):
        assert row in pending


# ==============================================================================
# Reading the values table
# ==============================================================================
def test_value_of_a_run():
    # An extract of the values table of signoff's pll-a run of 2026-12-22
    assert bench_value(FIXTURES / "values" / "lock_values.csv", "lock_time", "tt kvco=6000000000.0") == 0.4811


@pytest.mark.parametrize("path, row", [
    (FIXTURES / "values" / "lock_values.csv", "ref_spur"),
    (CASES / "values" / "lock_values_garbled.csv", "lock_time"),
    (CASES / "values" / "no_such_values.csv", "lock_time"),
])
def test_missing_or_garbled_value_fails(path, row):
    with pytest.raises(AssertionError):
        bench_value(path, row, "tt kvco=6000000000.0")
