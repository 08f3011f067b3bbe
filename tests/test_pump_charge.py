# ------------------------------------------------------------------------------
# test_pump_charge.py    Net pump charge per cycle and its data file
# ------------------------------------------------------------------------------
import json

import numpy
import pytest

from lagoon import pumpcharge


def ramp(per_cycle_c, cycles=pumpcharge.CYCLES, points=50):
    """Charge that steps by per_cycle_c at each reference edge."""
    period = 1.0 / pumpcharge.REFERENCE_HZ
    time = numpy.linspace(0.0, cycles * period, cycles * points + 1)
    return time, per_cycle_c * numpy.floor(time / period + 0.5)


# ==============================================================================
# Charge per cycle
# ==============================================================================
@pytest.mark.parametrize("charge", [1.85e-15, -0.9e-15, 0.0])
def test_per_cycle_of_a_known_step(charge):
    assert pumpcharge.per_cycle(*ramp(charge)) == pytest.approx(charge, abs=1e-21)


def test_per_cycle_skips_the_settling_cycles():
    time, charge = ramp(1e-15)
    charge = charge + numpy.where(time < pumpcharge.SETTLE_CYCLES / pumpcharge.REFERENCE_HZ, 5e-15, 0.0)
    assert pumpcharge.per_cycle(time, charge) == pytest.approx(1e-15, abs=1e-21)


@pytest.mark.parametrize("damage", ["short", "falling", "nan", "shape"])
def test_damaged_record_fails(damage):
    time, charge = ramp(1e-15)
    if damage == "short":
        time, charge = time[: len(time) // 2], charge[: len(charge) // 2]
    elif damage == "falling":
        time = time[::-1]
    elif damage == "nan":
        charge[len(charge) // 2] = numpy.nan
    else:
        charge = charge[:-1]
    with pytest.raises(pumpcharge.PumpChargeError):
        pumpcharge.per_cycle(time, charge)


# ==============================================================================
# Data file
# ==============================================================================
def test_committed_data_reads():
    current, table = pumpcharge.load()
    assert current > 0.0
    assert sorted(table) == ["ff", "ss", "tt"]


@pytest.mark.parametrize("raw", [
    "not json",
    json.dumps({"current_a": 1e-5}),
    json.dumps({"current_a": 1e-5, "net_charge_c": {"tt": 1e-15, "ss": 1e-15}}),
    json.dumps({"current_a": 1e-5, "net_charge_c": {"tt": 1e-15, "ss": "many", "ff": 1e-15}}),
    json.dumps({"current_a": -1e-5, "net_charge_c": {"tt": 1e-15, "ss": 1e-15, "ff": 1e-15}}),
])
def test_damaged_data_fails(tmp_path, raw):
    path = tmp_path / "pump_charge.json"
    path.write_text(raw)
    with pytest.raises(pumpcharge.PumpChargeError):
        pumpcharge.load(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(pumpcharge.PumpChargeError):
        pumpcharge.load(tmp_path / "none.json")
