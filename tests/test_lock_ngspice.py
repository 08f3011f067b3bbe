# ------------------------------------------------------------------------------
# test_lock_ngspice.py    Lock bench against the event model
# ------------------------------------------------------------------------------
import json
import re

import numpy
import pytest

from lagoon import lock, measure, ngspice
from conftest import build_plan

pytestmark = pytest.mark.ngspice

GAINS    = {"low": 1e9, "high": 6e9}
VCO_LINES = ("BREF", "CREF", "BPHASE", "CPHASE", "BDIV", "CDIV")


@pytest.fixture(scope="module")
def plan_a(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lock_a")
    build = build_plan(folder, "a", ["build/a/netlist/charge_pump.spice", "build/a/netlist/loop_filter.spice",
                                     "build/a/bench/lock.sp"])
    return folder, build, json.loads((build / "sizes.json").read_text())


def header(title, kvco):
    return [f"* {title}", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            ".temp 27", ".param vdd=1.2", f".param kvco={kvco:g}"]


# ==============================================================================
# VCO and divider alone against a hand calculation
# ==============================================================================
def vco_run(folder, build, kvco, offset_v):
    """The bench's VCO, divider and reference with VCTRL held offset_v from vdd/2, at the simulator's own points."""
    lines = [line for line in (build / "bench" / "lock.sp").read_text().splitlines()
             if line.split(" ")[0] in VCO_LINES]
    assert len(lines) == len(VCO_LINES)
    deck = header("behavioural VCO and divider", kvco) + lines + [
        f"VCTRL vctrl 0 dc {{vdd / 2 + {offset_v}}}", ".ic v(perr) = 0", ".control", "tran 50p 1u",
        "let divided = 50000000 * (time - 1.025e-9) + v(perr)", "wrdata vco.txt divided v(div)", ".endc", ".end"]
    run = folder / f"vco_{kvco:g}_{offset_v:g}"
    table = ngspice.run("\n".join(deck) + "\n", ["vco.txt"], folder=run)["vco.txt"]
    return table[:, 0], table[:, 1], table[:, 3]


def divider_lag(time, divided, square):
    """Time from each whole divided phase to the first point at which the divider is seen high."""
    edges = numpy.asarray(lock.edges_interpolated(time, divided))
    seen = time[numpy.flatnonzero((square[:-1] < 0.6) & (square[1:] >= 0.6)) + 1]
    return seen - edges[-len(seen):], numpy.diff(time).max()


@pytest.mark.parametrize("name", ["low", "high"])
def test_divided_period_by_hand(plan_a, name):
    folder, build, sizes = plan_a
    plan = sizes["plan"]
    time, divided, _ = vco_run(folder, build, GAINS[name], 0.01)
    edges = numpy.asarray(lock.edges_interpolated(time, divided))
    expected = plan["division"] / (plan["lo_hz"] + GAINS[name] * 0.01)
    print(f"{GAINS[name] / 1e9:g} GHz/V, VCTRL 10 mV over vdd/2: period {numpy.mean(numpy.diff(edges)) * 1e9:.6f} ns "
          f"simulated, {expected * 1e9:.6f} ns by hand")
    assert numpy.diff(edges) == pytest.approx(expected, rel=1e-6)


def test_divider_is_seen_within_a_step_after_its_edge(plan_a):
    folder, build, _ = plan_a
    lag, step = divider_lag(*vco_run(folder, build, GAINS["high"], 0.01))
    print(f"divider seen {lag.min() * 1e12:.1f} to {lag.max() * 1e12:.1f} ps after its edge, steps up to "
          f"{step * 1e12:.1f} ps")
    assert numpy.all(lag >= 0.0)
    assert numpy.all(lag <= step * (1 + 1e-9))


@pytest.mark.xfail(reason="miss:bench:lock_edge_jitter: the phase detector sees the divider at the first time point "
                          "past its edge, 0 to 50 ps late", strict=True)
def test_divider_is_seen_within_five_ps_of_its_edge(plan_a):
    folder, build, _ = plan_a
    lag, _ = divider_lag(*vco_run(folder, build, GAINS["high"], 0.01))
    assert numpy.all(lag <= 5e-12)


def test_higher_control_voltage_runs_faster(plan_a):
    folder, build, _ = plan_a
    periods = []
    for offset in (-0.01, 0.01):
        time, divided, _ = vco_run(folder, build, GAINS["low"], offset)
        periods.append(numpy.mean(numpy.diff(lock.edges_interpolated(time, divided))))
    assert periods[1] < periods[0]


# ==============================================================================
# Lock bench on the schematic against the event model
# ==============================================================================
@pytest.fixture(scope="module")
def locked(plan_a):
    folder, build, sizes = plan_a
    results = {}
    for name, kvco in GAINS.items():
        deck = header("lock bench on the schematic", kvco) + [
            f".include {build / 'netlist' / 'charge_pump.spice'}", f".include {build / 'netlist' / 'loop_filter.spice'}",
            (build / "bench" / "lock.sp").read_text()]
        run = folder / f"lock_{name}"
        ngspice.run("\n".join(deck) + "\n", ["lock.txt"], folder=run, timeout=1200)
        results[name] = measure.lock_run(run, build / "sizes.json")
    return sizes, results


def lock_time_case(name):
    if name == "high":
        reason = ("miss:sizing:lock_time_fast: at 6 GHz/V the schematic bench locks in 0.50 us against the event "
                  "model's 0.36 us")
        return pytest.param(name, marks=pytest.mark.xfail(reason=reason, strict=True))
    return name


@pytest.mark.parametrize("name", [lock_time_case("low"), lock_time_case("high")])
def test_lock_time_against_the_event_model(locked, name):
    sizes, results = locked
    predicted = sizes["loop_filter"]["predicted"]["lock_time_us"][name]
    simulated = results[name]["lock_time_us"]
    print(f"{GAINS[name] / 1e9:g} GHz/V: lock {predicted:.3f} us predicted, {simulated:.3f} us on the schematic")
    assert predicted == pytest.approx(simulated, rel=0.15)


@pytest.mark.parametrize("name", ["low", "high"])
def test_settled_control_voltage_against_the_event_model(locked, name):
    sizes, results = locked
    predicted = sizes["loop_filter"]["predicted"]["settled_vctrl_v"][name]
    simulated = results[name]["settled_vctrl_v"]
    print(f"{GAINS[name] / 1e9:g} GHz/V: settled VCTRL {predicted:.4f} V predicted, {simulated:.4f} V on the "
          f"schematic, static phase offset {results[name]['static_phase_offset_ps']:.1f} ps")
    assert predicted == pytest.approx(simulated, abs=5e-3)


# ==============================================================================
# Lock bench on the schematic at the top of the reference range
# ==============================================================================
REFERENCE_TOP   = 200e6
TOP_RUN_US      = 4
TOP_CYCLE_LIMIT = 0.05


@pytest.fixture(scope="module")
def plan_ref200(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lock_ref200")
    name = "sweep_ref200"
    return build_plan(folder, name, [f"build/{name}/netlist/charge_pump.spice",
                                     f"build/{name}/netlist/loop_filter.spice", f"build/{name}/bench/lock.sp"])


def tran_step(build):
    lines = [line.split() for line in (build / "bench" / "lock.sp").read_text().splitlines()
             if line.startswith("tran ")]
    assert len(lines) == 1 and len(lines[0]) == 5
    return float(lines[0][4])


def test_step_follows_the_reference(plan_a, plan_ref200):
    # 1/400 of the period, never over 50 ps
    assert tran_step(plan_a[1]) == pytest.approx(50e-12, rel=1e-9)
    assert tran_step(plan_ref200) == pytest.approx(12.5e-12, rel=1e-9)


def test_per_cycle_error_at_a_200_mhz_reference(plan_ref200):
    # The loop locks in under 0.1 us, so 4 us gives the last 2 us window after lock
    build = plan_ref200
    sizes = json.loads((build / "sizes.json").read_text())
    assert sizes["plan"]["reference_hz"] == REFERENCE_TOP
    bench, count = re.subn(r"(?m)^tran 50p 20u ", f"tran 50p {TOP_RUN_US}u ", (build / "bench" / "lock.sp").read_text())
    assert count == 1
    deck = header("lock bench on the schematic at 200 MHz", GAINS["high"]) + [
        f".include {build / 'netlist' / 'charge_pump.spice'}", f".include {build / 'netlist' / 'loop_filter.spice'}",
        bench]
    run = build.parent.parent / "lock_ref200_high"
    ngspice.run("\n".join(deck) + "\n", ["lock.txt"], folder=run, timeout=1800)
    time, divided, *_ = measure.read_lock(run / "lock.txt")
    edges = lock.edges_interpolated(time, divided)
    worst = lock.worst_error_pct(edges, REFERENCE_TOP, end_s=float(time[-1]))
    print(f"200 MHz reference, 6 GHz/V: worst per-cycle error {worst:.4f} % over the last 2 us, lock "
          f"{lock.lock_time_us(edges, REFERENCE_TOP):.3f} us")
    assert worst < TOP_CYCLE_LIMIT
