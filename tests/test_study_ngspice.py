# ------------------------------------------------------------------------------
# test_study_ngspice.py    Three points of the R and C study in ngspice
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess

import pytest

from lagoon import devices, output, polyphase, study
from lagoon import filter as polyfilter
from conftest import ROOT, design_of
from test_filter_ngspice import simulated_gain

pytestmark = pytest.mark.ngspice


def netlist(folder, lengths, side):
    """Filter schematic netlist with every resistor and capacitor set to the given drawn sizes."""
    design = design_of("a")
    text = output.tcl_text(output.describe(design.plan, design, devices.load_switch_data(),
                                           devices.load_passive_data()))
    for stage, length in lengths.items():
        text = re.sub(rf"(?m)^set (filter_r{stage}_length(?:_\d)?)\s+\S+$", rf"set \1 {length}", text)
    text = re.sub(r"(?m)^set (filter_cap_(?:width|length))\s+\S+$", rf"set \1 {side}", text)
    folder.mkdir(parents=True)
    (folder / "sizes.tcl").write_text(text)
    (folder / "home" / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; source {folder / 'sizes.tcl'}",
         "-o", str(folder), "-N", "polyphase_filter.spice", str(ROOT / "xschem" / "polyphase_filter.sch")],
        cwd=folder, env=dict(os.environ, HOME=str(folder / "home"), PDK="ihp-sg13g2"),
        capture_output=True, text=True, timeout=120)
    path = folder / "polyphase_filter.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


@pytest.mark.parametrize("varied, offset", [("resistors", 0), ("resistors", 20), ("capacitors", -20)])
def test_study_point_against_ac(varied, offset, tmp_path):
    design = design_of("a")
    passive = devices.load_passive_data()
    geometry = design.filter.geometry
    scale = 1.0 + offset / 100.0

    # The offset is drawn: longer resistors with their heads, or a smaller capacitor
    lengths, side = {1: geometry.r1_length_um, 2: geometry.r2_length_um}, geometry.cap_side_um
    if varied == "resistors" and offset:
        lengths = {stage: passive.rppd_length(scale * passive.rppd_resistance(geometry.width_um, length, "tt"),
                                              geometry.width_um) for stage, length in lengths.items()}
    if varied == "capacitors":
        side = passive.cmim_square_side(scale * passive.cmim_capacitance(side, side, "tt"))
    path = netlist(tmp_path / "netlist", lengths, side)

    if_hz = design.filter.if_hz
    source = design.filter.source_ohm["tt"]
    wanted = simulated_gain(path, tmp_path / "wanted", if_hz, polyphase.WANTED, source, polyfilter.IF_LOAD_F)
    image = simulated_gain(path, tmp_path / "image", if_hz, polyphase.IMAGE, source, polyfilter.IF_LOAD_F)
    simulated = 20 * math.log10(abs(wanted) / abs(image))
    predicted = polyphase.image_rejection_db(study.offset_values(design, varied, offset), if_hz)
    print(f"{varied} {offset:+d} %: study {predicted:.2f} dB, ngspice {simulated:.2f} dB")
    assert simulated == pytest.approx(predicted, abs=1.0)
