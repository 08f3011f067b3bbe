# ------------------------------------------------------------------------------
# test_bench_models.py    Benches and their measurement on ideal models
# ------------------------------------------------------------------------------
import math

import pytest

from lagoon import measure, ngspice, rejection
from conftest import CASES, build_plan

pytestmark = pytest.mark.ngspice

MODELS = CASES / "benches"


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Plan a's bench decks from the netlist step, and the plan's frequencies."""
    build = build_plan(tmp_path_factory.mktemp("bench_models"), "a",
                       ["build/a/bench/conversion.sp", "build/a/bench/leakage.sp"])
    plan = measure.frequencies(build / "sizes.json")
    return {name: (build / "bench" / f"{name}.sp").read_text() for name in ("conversion", "leakage")}, plan


def run(deck, model, parameters, folder, outputs):
    # The last .param wins, so the test's values follow the model's defaults
    lines = ["* bench on an ideal model", ".param vdd=1.2", f".include {MODELS / model}"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    lines += [deck]
    ngspice.run("\n".join(lines) + "\n", outputs, folder)
    return folder


# ==============================================================================
# Image rejection floor and known path errors
# ==============================================================================
@pytest.mark.parametrize("gain_error, phase_error", [(0.0, 0.0), (0.0, 1.0), (0.01, 0.0)])
def test_rejection_of_an_ideal_quadrature_model(decks, tmp_path, gain_error, phase_error):
    texts, plan = decks
    parameters = {"ideal_if": plan["if"], "ideal_lo_peak": "{vdd / 2}",
                  "ideal_gain_error": gain_error, "ideal_phase_error": phase_error}
    folder = run(texts["conversion"], "ideal_quadrature.spice", parameters, tmp_path, ["rf.txt", "image.txt"])
    measured = measure.conversion(folder, plan)["irr_db"]
    print(f"gain error {gain_error}, phase error {phase_error} deg: {measured:.2f} dB")
    if gain_error == 0 and phase_error == 0:
        assert measured > 80.0
    else:
        assert measured == pytest.approx(rejection.image_rejection_db(gain_error, phase_error), abs=0.3)


# ==============================================================================
# Conversion gain of an ideal switching ring
# ==============================================================================
@pytest.mark.parametrize("load", [200.0, 1000.0])
def test_conversion_gain_of_an_ideal_switching_ring(decks, tmp_path, load):
    # The square wave's fundamental 4 / pi, halved by mixing, on the port voltage
    # that the 100 ohm source leaves across the two loads in series; the 50 fF of
    # the bench sit across each load.
    texts, plan = decks
    folder = run(texts["conversion"], "ideal_switching.spice", {"ideal_load": load}, tmp_path,
                 ["rf.txt", "image.txt"])
    side = 1.0 / (1.0 / load + 2j * math.pi * plan["if"] * 50e-15)
    expected = 20 * math.log10(4 / math.pi * abs(2 * side / (2 * side + 100.0)))
    measured = measure.conversion(folder, plan)["cg_db"]
    print(f"load {load} ohm: expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


# ==============================================================================
# Leakage through known capacitors, the larger on either pin
# ==============================================================================
@pytest.mark.parametrize("to_ifp, to_ifn", [(10e-15, 3e-15), (3e-15, 10e-15)])
def test_leakage_through_known_capacitors(decks, tmp_path, to_ifp, to_ifn):
    texts, plan = decks
    folder = run(texts["leakage"], "ideal_leakage.spice", {"ideal_to_ifp": to_ifp, "ideal_to_ifn": to_ifn},
                 tmp_path, ["leakage.txt"])
    omega = 2 * math.pi * plan["lo"]

    def pin_to(coupling):
        load = 1.0 / (1.0 / 1000.0 + 1j * omega * 50e-15)
        return abs(load / (load + 1.0 / (1j * omega * coupling)))

    expected = -20 * math.log10(max(pin_to(to_ifp), pin_to(to_ifn)))
    measured = measure.leakage(folder, plan)["lo_if_iso_db"]
    print(f"{to_ifp * 1e15:g} fF to IFP, {to_ifn * 1e15:g} fF to IFN: expected {expected:.2f} dB, "
          f"measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)
