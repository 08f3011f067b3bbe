# ------------------------------------------------------------------------------
# test_layout_build.py    Layout generator and GDS fix step
# ------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, build_plan, run_generator

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def fix(source, target):
    return subprocess.run([PYTHON, str(ROOT / "layout" / "fix_gds.py"), str(source), str(target)],
                          capture_output=True, text=True)


# ==============================================================================
# EXTBlock over rppd
# ==============================================================================
def test_extblock_covers_rppd_body_with_margin(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("resistor")
    cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 3000))
    cell.shapes(layout.layer(128, 0)).insert(db.Box(0, 500, 500, 2500))
    cell.shapes(layout.layer(5, 0)).insert(db.Box(5000, 0, 5130, 1000))
    layout.write(str(tmp_path / "in.gds"))

    result = fix(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr

    fixed = db.Layout()
    fixed.read(str(tmp_path / "out.gds"))
    top = fixed.top_cell()
    blocks = [shape.box for shape in top.shapes(fixed.layer(111, 0)).each()]
    assert blocks == [db.Box(-180, -180, 680, 3180)]


def test_missing_gds_fails(tmp_path):
    result = fix(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


# ==============================================================================
# Generator refuses an incomplete sizes file or a column too narrow
# ==============================================================================
def run_mixer_generator(folder, text):
    sizes = folder / "sizes.tcl"
    sizes.write_text(text)
    gds = folder / "ring_mixer.gds"
    gds.write_text("stale")
    return run_generator("ring_mixer", sizes, gds, folder), gds


def assert_refused(folder, text, message):
    result, gds = run_mixer_generator(folder, text)
    assert result.returncode != 0
    assert message in result.stderr + result.stdout
    assert not gds.exists()


MIXER = {"switch_width": 20.0, "switch_length": 0.13, "switch_fingers": 5, "coupling_width": 16.0,
         "coupling_length": 16.0, "coupling_count": 1, "bias_width": 0.5, "bias_length": 7.32,
         "bias_segments": 1}


def sizes_text(**changes):
    return "".join(f"set {name} {value}\n" for name, value in dict(MIXER, **changes).items())


def test_generator_needs_every_size(tmp_path):
    assert_refused(tmp_path, "set switch_width 20.0\nset switch_length 0.13\n", "does not set switch_fingers")


# A 5 um capacitor is narrower than the outer switch's offset, which leaves
# the LO bridge no room beside the outer gate's stack.
def test_generator_refuses_capacitor_narrower_than_the_switches(tmp_path):
    assert_refused(tmp_path, sizes_text(coupling_width=5.0, coupling_length=5.0), "leaves no room for the LO bridge")


def test_generator_refuses_a_split_coupling_capacitor(tmp_path):
    assert_refused(tmp_path, sizes_text(coupling_count=2), "coupling_count 2 is not drawn")


# ==============================================================================
# Coupling capacitor plates
# ==============================================================================
# GDS layers from Metal1 to TopMetal1, each via between its two metals
ROUTING = [("metal1",     8), ("via1",  19),
           ("metal2",    10), ("via2",  29),
           ("metal3",    30), ("via3",  49),
           ("metal4",    50), ("via4",  66),
           ("metal5",    67), ("topvia1", 125),
           ("topmetal1", 126)]
NUMBER          = dict(ROUTING)
MIM             = (36, 0)
TOPMETAL1_LABEL = (126, 25)


def plate_nets(gds):
    """Bottom (Metal5) and top (TopMetal1) plate net of every MIM, with the MIM's centre."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(number, 0), name) for name, number in ROUTING}
    labels = extractor.make_text_layer(layout.layer(*TOPMETAL1_LABEL), "topmetal1_label")

    names = [name for name, _ in ROUTING]
    for name in names[0::2]:
        extractor.connect(layers[name])
    for lower, via, upper in zip(names[0::2], names[1::2], names[2::2]):
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    extractor.connect(layers["topmetal1"], labels)
    extractor.extract_netlist()

    plates = []
    for mim in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().each():
        centre = mim.bbox().center()
        plates.append((centre.x,
                       extractor.probe_net(layers["metal5"], centre),
                       extractor.probe_net(layers["topmetal1"], centre)))
    return extractor, layers, plates


@pytest.mark.parametrize("plan", ["a", "b"])
def test_coupling_bottom_plates_on_lo(tmp_path, plan):
    build = build_plan(tmp_path, plan, [f"build/{plan}/gds/ring_mixer.gds"])
    extractor, layers, plates = plate_nets(build / "gds" / "ring_mixer.gds")
    assert len(plates) == 4

    # Bottom plates: LOP on the left, LON on the right, never down to a gate
    for x, bottom, top in plates:
        assert bottom.name == ("LOP" if x < 0 else "LON")
        assert extractor.shapes_of_net(bottom, layers["via4"], True).is_empty()

    # Top plates: one gate each, reached from the Metal2 gate line
    tops = {top.cluster_id for x, bottom, top in plates}
    assert len(tops) == 4
    for x, bottom, top in plates:
        assert top.name not in ("LOP", "LON")
        assert not extractor.shapes_of_net(top, layers["metal2"], True).is_empty()

    # LON half mirrors the LOP half on the plate and LO layers
    layout = db.Layout()
    layout.read(str(build / "gds" / "ring_mixer.gds"))
    for number in (MIM[0], NUMBER["metal5"], NUMBER["topvia1"], NUMBER["topmetal1"]):
        region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, 0))).merged()
        assert (region ^ region.transformed(db.Trans(db.Trans.M90))).is_empty(), number
