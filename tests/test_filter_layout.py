# ------------------------------------------------------------------------------
# test_filter_layout.py    Polyphase filter generator, slices and pins
# ------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")
GENERATOR = ROOT / "layout" / "polyphase_filter.tcl"

# Provisional sizes of both plans, and a corner of the sizing range
SIZES = {
    "plan_a": {"filter_r1_width": 1.5, "filter_r1_length": 17.0,
               "filter_r2_width": 1.5, "filter_r2_length": 10.0,
               "filter_cap_width": 12.3, "filter_cap_length": 12.3},
    "plan_b": {"filter_r1_width": 1.5, "filter_r1_length": 26.0,
               "filter_r2_width": 1.5, "filter_r2_length": 15.0,
               "filter_cap_width": 12.3, "filter_cap_length": 12.3},
    "corner": {"filter_r1_width": 3.0, "filter_r1_length": 35.0,
               "filter_r2_width": 3.0, "filter_r2_length": 35.0,
               "filter_cap_width": 20.0, "filter_cap_length": 20.0},
}

# Phase k sits on this side, a quarter turn counter-clockwise per phase
SIDES = ["east", "north", "west", "south"]

# Pin layers: label text on datatype 25, drawn metal on datatype 0
IN_LAYER  = 50
OUT_LAYER = 30


def run_generator(folder, sizes):
    sizes_file = folder / "sizes.tcl"
    sizes_file.write_text("".join(f"set {name} {value}\n" for name, value in sizes.items()))
    gds = folder / "polyphase_filter.gds"
    environment = dict(os.environ, SIZES=str(sizes_file), GDS_OUT=str(gds))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(GENERATOR)],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    return result, gds


# ==============================================================================
# Generator refuses an incomplete sizes file
# ==============================================================================
@pytest.mark.parametrize("missing", sorted(SIZES["plan_a"]))
def test_generator_needs_every_filter_size(tmp_path, missing):
    sizes = {name: value for name, value in SIZES["plan_a"].items() if name != missing}
    (tmp_path / "polyphase_filter.gds").write_text("stale")
    result, gds = run_generator(tmp_path, sizes)
    assert result.returncode != 0
    assert f"does not set {missing}" in result.stderr + result.stdout
    assert not gds.exists()


# ==============================================================================
# Built layout
# ==============================================================================
@pytest.fixture(scope="module", params=sorted(SIZES))
def layout(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    result, raw = run_generator(folder, SIZES[request.param])
    assert result.returncode == 0, result.stderr
    fixed = folder / "fixed.gds"
    step = subprocess.run([PYTHON, str(ROOT / "layout" / "fix_gds.py"), str(raw), str(fixed)],
                          capture_output=True, text=True)
    assert step.returncode == 0, step.stderr
    loaded = db.Layout()
    loaded.read(str(fixed))
    return loaded


def labels(layout, layer):
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(layer, 25)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def side_of(point):
    if abs(point.x) >= abs(point.y):
        return "east" if point.x > 0 else "west"
    return "north" if point.y > 0 else "south"


def touches_side(box, outline, side):
    return {"east":  box.right == outline.right,
            "north": box.top == outline.top,
            "west":  box.left == outline.left,
            "south": box.bottom == outline.bottom}[side]


def test_cell_is_centred(layout):
    assert layout.top_cell().bbox().center() == db.Point(0, 0)


def test_slices_turn_about_the_centre(layout):
    top = layout.top_cell()
    slices = [instance for instance in top.each_inst()
              if instance.cell.name == "polyphase_filter_slice"]
    assert len(slices) == 4
    assert sorted(instance.trans.rot for instance in slices) == [0, 1, 2, 3]
    for instance in slices:
        assert not instance.trans.is_mirror()
        assert instance.trans.disp == db.Vector(0, 0)


@pytest.mark.parametrize("prefix, layer", [("IN", IN_LAYER), ("OUT", OUT_LAYER)])
def test_pins_sit_on_their_phase_side(layout, prefix, layer):
    top = layout.top_cell()
    outline = top.bbox()
    found = labels(layout, layer)
    metal = [box.bbox() for box in db.Region(top.shapes(layout.layer(layer, 0))).each()]
    slices = {instance.trans.rot: instance.bbox() for instance in top.each_inst()
              if instance.cell.name == "polyphase_filter_slice"}
    for phase, side in enumerate(SIDES):
        point = found[f"{prefix}{phase}"]
        assert side_of(point) == side
        assert slices[phase].contains(point)
        under = [box for box in metal if box.contains(point)]
        assert under, f"{prefix}{phase} is not on drawn metal"
        assert any(touches_side(box, outline, side) for box in under)
