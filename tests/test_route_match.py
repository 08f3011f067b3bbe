# ------------------------------------------------------------------------------
# test_route_match.py    Matched IF routes of the built downconverter
# ------------------------------------------------------------------------------
import os
import subprocess

import pytest

from lagoon import drawn, netcaps
from conftest import ROOT, build_plan, design_of

PLANS       = ["a", "b"]
ROUTE_WIDTH = 1.2
FILTER_PINS = "IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 VSS".split()

# The wiring allowance may miss an extracted IN net by 10 %.  Its smallest
# part, the filter cell's own wiring, is about 14 % of IN, so a part lost or
# counted twice fails.
ALLOWANCE_TOLERANCE = 0.10


@pytest.fixture(scope="module", params=PLANS)
def built(request, tmp_path_factory):
    """A plan's netlists and layouts and the extracted downconverter, in a folder of their own."""
    plan = request.param
    folder = tmp_path_factory.mktemp(f"plan_{plan}")
    build = build_plan(folder, plan, ["netlist", "layout"])

    # signoff reads the configuration's paths from the folder it starts in
    (folder / "signoff").symlink_to(ROOT / "signoff")
    result = subprocess.run(["signoff", "extract", "signoff/downconverter.toml", "-D", f"plan={plan}",
                             "downconverter"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return plan, build, folder / "build" / "extracted" / "downconverter.spice"


def filter_nets(netlist):
    """Top-level net on each filter pin, from the xF line of the schematic netlist."""
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "downconverter"]:
            inside = True
        elif inside and words and words[0].lower() == "xf":
            assert words[-1] == "polyphase_filter", line
            assert len(words) == len(FILTER_PINS) + 2, line
            return dict(zip(FILTER_PINS, words[1:-1]))
    raise AssertionError(f"{netlist} places no xF in downconverter")


def totals(built, pins):
    plan, build, extracted = built
    nets = filter_nets(build / "netlist" / "downconverter.spice")
    values = netcaps.net_totals(extracted, [nets[pin] for pin in pins], cell="downconverter")
    rows = ", ".join(f"{pin} ({net}) {value * 1e15:.3f} fF" for pin, (net, value) in zip(pins, values.items()))
    return values, f"plan {plan}: {rows}"


# ==============================================================================
# Drawn lengths of the IN routes
# ==============================================================================
def test_input_routes_drawn_alike(built):
    plan, build, extracted = built
    nets = drawn.measure(build / "gds" / "downconverter.gds", ROUTE_WIDTH, top="downconverter")
    lengths = {name: nets[name].length for name in drawn.INPUTS}
    least, greatest, gap = drawn.spread(lengths)
    print(f"plan {plan}\n{drawn.table(nets)}")
    assert drawn.alike(lengths), (f"plan {plan}: IN routes differ by {gap:.2f} um, {least} {lengths[least]:.2f} um "
                                  f"to {greatest} {lengths[greatest]:.2f} um\n{drawn.table(nets)}")


# ==============================================================================
# Extracted capacitance of the IN and OUT nets
# ==============================================================================
@pytest.mark.xfail(reason="miss:layout:extracted_caps_alike: IN3's long straight run by the block ring carries "
                          "2.6 to 4.8 % more than the mean, and the dummy-loaded OUT1 and OUT3 about 1.4 fF more "
                          "than IFP and IFN", strict=True)
@pytest.mark.parametrize("pins", [drawn.INPUTS, drawn.OUTPUTS], ids=["inputs", "outputs"])
def test_extracted_capacitance_alike(built, pins):
    values, rows = totals(built, pins)
    worst, fraction = netcaps.worst_deviation(values)
    print(rows)
    assert netcaps.alike(values), f"{worst} is {100.0 * fraction:.2f} % from the mean; {rows}"


def test_capacitance_miss_is_listed():
    assert "miss:layout:extracted_caps_alike" in (ROOT / "signoff" / "pending").read_text().split()


# ==============================================================================
# Wiring allowance against the extracted IN net
# ==============================================================================
def test_input_allowance_against_extraction(built):
    # Both count every coupling capacitor as to ground
    plan, _, _ = built
    allowance = design_of(plan).filter.allowance
    values, rows = totals(built, ["IN0"])
    (measured,) = values.values()
    estimate = allowance.total("IN")
    parts = ", ".join(f"{part} {value * 1e15:.2f} fF" for part, value in allowance.parts("IN").items())
    print(f"plan {plan}: IN allowance {estimate * 1e15:.2f} fF ({parts}), extracted {measured * 1e15:.2f} fF, "
          f"{100.0 * (estimate / measured - 1.0):+.1f} %")
    assert estimate / measured == pytest.approx(1.0, abs=ALLOWANCE_TOLERANCE), rows
