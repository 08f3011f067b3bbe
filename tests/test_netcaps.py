# ------------------------------------------------------------------------------
# test_netcaps.py    Net capacitance totals of extracted netlists
# ------------------------------------------------------------------------------
import subprocess
import sys

import pytest

from lagoon import netcaps
from conftest import CASES, ROOT

NETLISTS = CASES / "netcaps"


# ==============================================================================
# Hand-summed totals
# ==============================================================================
def test_net_totals_against_a_hand_sum():
    # A: C0 1.5 + C1 2 + C2 0.25 + C5 0.5 fF, C3 joins two of its own pieces
    # B: C2 0.25 + C4 3 + C5 0.5 + C8 1 fF
    # C6 (AB) and C7 (A_1) belong to other nets.
    totals = netcaps.net_totals(NETLISTS / "hand_sum.spice", ["A", "B"])
    assert totals["A"] == pytest.approx(4.25e-15)
    assert totals["B"] == pytest.approx(4.75e-15)


def test_net_names_ignore_case():
    parts = netcaps.read_capacitors(NETLISTS / "hand_sum.spice")
    assert netcaps.net_total(parts, "a") == pytest.approx(netcaps.net_total(parts, "A"))
    assert netcaps.net_total(parts, "vss") == pytest.approx((1.5 + 2 + 3 + 9 + 9 + 1) * 1e-15)


@pytest.mark.parametrize("text, farads", [
    ("1.2e-15", 1.2e-15), ("1.2f", 1.2e-15), ("1.2fF", 1.2e-15), ("1.2F", 1.2e-15), ("0.5p", 0.5e-12),
    ("500a", 0.5e-15), ("3", 3.0), ("2meg", 2e6), ("2m", 2e-3), (".5n", 0.5e-9), ("+1E-15", 1e-15),
])
def test_values(text, farads):
    assert netcaps.value(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1.2.3f", "abc", "nan", "1.2x", "F", "", "1e", "1.2F F"])
def test_values_that_are_not_numbers(text):
    with pytest.raises(netcaps.NetcapsError, match="not a capacitance"):
        netcaps.value(text, "here")


# ==============================================================================
# Spread from the mean against its tolerance
# ==============================================================================
# Two nets at 100 fF and one apart: 3 fF above is 1.98 % from the mean,
# 3.05 fF above 2.01 %, 3 fF below 2.02 % and 2.9 fF below 1.95 %.
@pytest.mark.parametrize("group, worst, fraction, agrees", [
    ("p", "p2", 6.0 / 303.0,   True),
    ("q", "q2", 6.1 / 303.05,  False),
    ("r", "r0", 6.1 / 303.05,  False),
    ("s", "s0", 6.0 / 297.0,   False),
    ("t", "t2", 5.8 / 297.1,   True),
])
def test_deviation_at_the_tolerance(group, worst, fraction, agrees):
    totals = netcaps.net_totals(NETLISTS / "tolerance.spice", [f"{group}{index}" for index in range(3)])
    assert netcaps.worst_deviation(totals) == (worst, pytest.approx(fraction))
    assert netcaps.alike(totals) is agrees


@pytest.mark.parametrize("values, worst", [
    ({"in0": 10.0, "in1": 10.0, "in2": 10.0, "in3": 14.0}, "in3"),
    ({"in0": 14.0, "in1": 10.0, "in2": 10.0, "in3": 10.0}, "in0"),
    ({"in0": 10.0, "in1": 10.0, "in2": 10.0, "in3": 6.0},  "in3"),
    ({"in0": 6.0,  "in1": 10.0, "in2": 10.0, "in3": 10.0}, "in0"),
    ({"in0": 9.0,  "in1": 13.0, "in2": 10.0, "in3": 10.0}, "in1"),
    ({"in0": 13.0, "in1": 9.0,  "in2": 10.0, "in3": 10.0}, "in0"),
])
def test_worst_deviation_names_the_farthest(values, worst):
    mean = sum(values.values()) / 4
    assert netcaps.worst_deviation(values) == (worst, pytest.approx(abs(values[worst] - mean) / mean))


def test_deviation_of_nothing_is_refused():
    with pytest.raises(netcaps.NetcapsError, match="two values"):
        netcaps.worst_deviation({"in0": 1.0})
    with pytest.raises(netcaps.NetcapsError, match="mean is 0.0"):
        netcaps.worst_deviation({"in0": 0.0, "in1": 0.0})


# ==============================================================================
# Missing and damaged input
# ==============================================================================
def test_missing_netlist(tmp_path):
    with pytest.raises(netcaps.NetcapsError, match="no such netlist"):
        netcaps.net_totals(tmp_path / "none.spice", ["A"])


def test_absent_net():
    with pytest.raises(netcaps.NetcapsError, match="net C is absent"):
        netcaps.net_totals(NETLISTS / "hand_sum.spice", ["A", "C"])


def test_garbled_value():
    with pytest.raises(netcaps.NetcapsError, match="line 4: '1.2.3f' is not a capacitance"):
        netcaps.net_totals(NETLISTS / "garbled_value.spice", ["A"])


def test_capacitor_line_without_value():
    with pytest.raises(netcaps.NetcapsError, match="line 4: .* is not 'Cname a b value'"):
        netcaps.net_totals(NETLISTS / "short_line.spice", ["A"])


def test_two_subcircuits_need_a_cell():
    with pytest.raises(netcaps.NetcapsError, match="holds 2 subcircuits"):
        netcaps.net_totals(NETLISTS / "two_cells.spice", ["A"])
    assert netcaps.net_totals(NETLISTS / "two_cells.spice", ["A"], cell="second")["A"] == pytest.approx(2e-15)
    with pytest.raises(netcaps.NetcapsError, match="no subcircuit third"):
        netcaps.net_totals(NETLISTS / "two_cells.spice", ["A"], cell="third")


# ==============================================================================
# Command line
# ==============================================================================
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lagoon.netcaps", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_totals():
    result = command(NETLISTS / "hand_sum.spice", "A", "B")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[:6] == ["A", "4.250", "fF", "B", "4.750", "fF"]


def test_command_fails_on_an_absent_net():
    result = command(NETLISTS / "hand_sum.spice", "A", "in9")
    assert result.returncode == 1
    assert "net in9 is absent" in result.stderr
