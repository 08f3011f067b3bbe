# ------------------------------------------------------------------------------
# test_pump_ngspice.py    Pump predictions against ngspice runs
# ------------------------------------------------------------------------------
import json

import numpy
import pytest

from lagoon import measure, ngspice, pump, stacks
from lagoon.corners import BY_NAME
from conftest import build_plan

pytestmark = pytest.mark.ngspice

DATA = pump.load_stack_data()


@pytest.fixture(scope="module")
def plan_a(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump_a")
    build = build_plan(folder, "a", ["build/a/netlist/charge_pump.spice", "build/a/bench/current_match.sp"])
    sizes = json.loads((build / "sizes.json").read_text())
    return folder, build, sizes


def sources_of(sizes):
    pump_sizes = sizes["charge_pump"]
    return pump.Sources(pump_sizes["source_ratio"]["n"], pump_sizes["source_length_um"]["n"],
                        pump_sizes["source_ratio"]["p"], pump_sizes["source_length_um"]["p"])


def bench(folder, build, corner, leakage=False):
    """The current match deck on the schematic netlist at one corner."""
    mos, temp, vdd = corner.mos, corner.temp, corner.vdd
    deck = (build / "bench" / "current_match.sp").read_text()
    if leakage:
        # Both sides off: the first sweep becomes the idle pump at ff and 125 C
        mos, vdd, temp = stacks.LEAKAGE_CORNER
        deck = deck.replace(".param up_on = 1", ".param up_on = 0")
    lines = [f"* current match on the schematic, {corner.name}", f".lib cornerMOSlv.lib {mos}",
             f".lib cornerRES.lib {corner.res}", f".lib cornerCAP.lib {corner.cap}", f".temp {temp}", f".param vdd={vdd}",
             f".include {build / 'netlist' / 'charge_pump.spice'}", deck]
    run = folder / f"run_{corner.name}{'_idle' if leakage else ''}"
    ngspice.run("\n".join(lines) + "\n", ["up.txt", "down.txt"], folder=run)
    return run


# ==============================================================================
# Stack currents at the window edges against a direct run
# ==============================================================================
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("corner, edge", [("ss", 0), ("ff", -1)])
def test_stack_current_at_the_edges(plan_a, kind, corner, edge):
    folder, _, sizes = plan_a
    pump_sizes = sizes["charge_pump"]
    current = pump_sizes["current_a"]
    device = pump_sizes["devices"][f"{kind}src"]
    ratio = pump_sizes["source_ratio"][kind]
    bias = pump_sizes["bias"][f"{kind}bias"]["length_um"]
    points, currents, _, _ = stacks.stack_currents(kind, BY_NAME[corner], [(device["width_um"], device["length_um"],
                                                                           current)],
                                                   bias, folder / f"stack_{kind}_{corner}")
    volts = pump.window(DATA, corner)[edge]
    simulated = float(numpy.interp(volts, points, currents[0]))
    predicted = current * float(DATA.ratio_over(kind, corner, ratio, device["length_um"], volts))
    print(f"{kind}MOS stack at {corner}, OUT {volts:.3f} V: {predicted * 1e6:.4f} predicted, "
          f"{simulated * 1e6:.4f} uA simulated")
    assert predicted == pytest.approx(simulated, rel=0.01)


# ==============================================================================
# Current match bench on the schematic against the predictions
# ==============================================================================
def test_pump_current_at_tt(plan_a):
    folder, build, sizes = plan_a
    run = bench(folder, build, BY_NAME["tt"])
    up_fraction, up = measure.read_sweep(run / "up.txt")
    _, down = measure.read_sweep(run / "down.txt")
    middle = numpy.flatnonzero(numpy.abs(up_fraction - 0.5) < 1e-9)[0]
    simulated = (-up[middle] + down[middle]) / 2
    current = sizes["charge_pump"]["current_a"]
    up_ratio, down_ratio = pump.currents(DATA, sources_of(sizes), "tt", BY_NAME["tt"].vdd / 2)
    predicted = current * (up_ratio + down_ratio) / 2
    print(f"pump current at tt mid-window: {predicted * 1e6:.4f} predicted, {simulated * 1e6:.4f} uA simulated")
    assert predicted == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_mismatch_at_the_extreme_corners(plan_a, corner):
    folder, build, sizes = plan_a
    run = bench(folder, build, BY_NAME[corner])
    simulated = measure.current_match(run, build / "sizes.json")["mismatch_pct"]
    predicted = sizes["charge_pump"]["predicted"]["mismatch_pct"][corner]
    print(f"mismatch at {corner}: {predicted:.3f} predicted, {simulated:.3f} % simulated")
    assert abs(predicted - simulated) <= 0.5


def test_idle_leakage_against_the_whole_pump(plan_a):
    folder, build, sizes = plan_a
    run = bench(folder, build, BY_NAME["ff"], leakage=True)
    _, idle = measure.read_sweep(run / "up.txt")
    simulated = float(numpy.abs(idle).max()) / sizes["charge_pump"]["current_a"]
    predicted = sizes["charge_pump"]["predicted"]["leakage_fraction"]
    print(f"idle leakage at ff and 125 C: {100 * predicted:.4f} predicted, {100 * simulated:.4f} % simulated")
    assert predicted / 2 <= simulated <= predicted * 2


# ==============================================================================
# Dump follower on the schematic
# ==============================================================================
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_dump_follows_out(plan_a, corner):
    folder, build, _ = plan_a
    run = bench(folder, build, BY_NAME[corner])
    offset = measure.current_match(run, build / "sizes.json")["dump_offset_mv"]
    print(f"DUMP against OUT at {corner}: {offset:.2f} mV at worst over the window, both states")
    assert offset <= 10.0
