# ------------------------------------------------------------------------------
# test_filter_ngspice.py    Filter model against AC runs of the schematic
# ------------------------------------------------------------------------------
import cmath
import math
import os
import subprocess

import pytest

from lagoon import ngspice, output, polyphase
from lagoon import filter as polyfilter
from conftest import ROOT, design_of

pytestmark = pytest.mark.ngspice


# ==============================================================================
# Schematic netlist of the sized filter
# ==============================================================================
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter_a")
    design = design_of("a")
    from lagoon import devices
    description = output.describe(design.plan, design, devices.load_switch_data(), devices.load_passive_data())
    output.write(folder, description)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; source {folder / 'sizes.tcl'}",
         "-o", str(folder), "-N", "polyphase_filter.spice", str(ROOT / "xschem" / "polyphase_filter.sch")],
        cwd=folder, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"), capture_output=True, text=True,
        timeout=120)
    path = folder / "polyphase_filter.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    assert ".subckt polyphase_filter" in path.read_text()
    return path


def sequence_deck(netlist, frequency, sequence_deg, source_ohm, load_f):
    """Four sources at 0, s, 2s, 3s degrees through the source resistance, loads on every output."""
    lines = [f"* polyphase filter, sequence step {sequence_deg} degrees",
             ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
             f".include {netlist}"]
    for k in range(4):
        lines.append(f"vs{k} s{k} 0 dc 0 ac 1 {sequence_deg * k}")
        lines.append(f"rs{k} s{k} in{k} {source_ohm}")
        if load_f > 0:
            lines.append(f"cl{k} out{k} 0 {load_f}")
    lines.append("x1 in0 in1 in2 in3 out0 out1 out2 out3 0 polyphase_filter")
    lines += [".control", f"ac lin 1 {frequency} {frequency}",
              "let gain = (v(out0) - v(out2)) / (v(s0) - v(s2))",
              "wrdata gain.txt real(gain) imag(gain)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_gain(netlist, folder, frequency, sequence, source_ohm, load_f):
    step = 90.0 if sequence == polyphase.WANTED else -90.0
    table = ngspice.run(sequence_deck(netlist, frequency, step, source_ohm, load_f), ["gain.txt"], folder)["gain.txt"]
    # wrdata writes frequency, real and imaginary parts of each vector
    return complex(table[0, 1], table[0, 3])


# ==============================================================================
# Sequence responses and rejection at plan a's IF
# ==============================================================================
def test_sequence_responses_against_ac(netlist, tmp_path):
    design = design_of("a")
    if_hz = design.filter.if_hz
    source = design.filter.source_ohm["tt"]
    values = polyfilter.element_values(design.filter, "tt")
    gains = {}
    for label, sequence in (("wanted", polyphase.WANTED), ("image", polyphase.IMAGE)):
        model = polyphase.sequence_gain(values, if_hz, sequence)
        simulated = simulated_gain(netlist, tmp_path / label, if_hz, sequence, source, polyfilter.IF_LOAD_F)
        gains[label] = (model, simulated)
        print(f"{label}: model {20 * math.log10(abs(model)):.3f} dB {math.degrees(cmath.phase(model)):.2f} deg, "
              f"ngspice {20 * math.log10(abs(simulated)):.3f} dB {math.degrees(cmath.phase(simulated)):.2f} deg")
    model, simulated = gains["wanted"]
    assert 20 * math.log10(abs(simulated) / abs(model)) == pytest.approx(0.0, abs=0.5)
    assert math.degrees(cmath.phase(simulated / model)) == pytest.approx(0.0, abs=3.0)

    # The image response is near a notch, so its level is held through the rejection
    model_irr = 20 * math.log10(abs(gains["wanted"][0]) / abs(gains["image"][0]))
    simulated_irr = 20 * math.log10(abs(gains["wanted"][1]) / abs(gains["image"][1]))
    print(f"image rejection: model {model_irr:.2f} dB, ngspice {simulated_irr:.2f} dB, "
          f"path errors {polyphase.image_rejection_db(values, if_hz):.2f} dB")
    assert simulated_irr == pytest.approx(model_irr, abs=2.0)
    assert polyphase.image_rejection_db(values, if_hz) == pytest.approx(simulated_irr, abs=2.0)


# ==============================================================================
# Finding R12: equal source and load leave the rejection alone
# ==============================================================================
def test_source_and_load_leave_rejection_alone_in_ngspice(netlist, tmp_path):
    design = design_of("a")
    if_hz = design.filter.if_hz
    figures = {}
    for source in (1.0, 0.1 * design.filter.r1_ohm):
        for load in (0.0, polyfilter.IF_LOAD_F):
            folder = tmp_path / f"{source:.0f}_{load * 1e15:.0f}"
            wanted = simulated_gain(netlist, folder / "w", if_hz, polyphase.WANTED, source, load)
            image = simulated_gain(netlist, folder / "i", if_hz, polyphase.IMAGE, source, load)
            figures[(source, load)] = 20 * math.log10(abs(wanted) / abs(image))
    print({f"{source:.0f} ohm, {load * 1e15:.0f} fF": round(value, 2) for (source, load), value in figures.items()})
    assert max(figures.values()) - min(figures.values()) <= 0.5
