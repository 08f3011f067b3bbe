# ------------------------------------------------------------------------------
# test_layout_build.py    Layout generator and GDS fix step
# ------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db

from conftest import ROOT

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")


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
# Generator refuses an incomplete sizes file
# ==============================================================================
def test_generator_needs_every_size(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text("set switch_width 20.0\nset switch_length 0.13\n")
    gds = tmp_path / "ring_mixer.gds"
    environment = dict(os.environ, SIZES=str(sizes), GDS_OUT=str(gds))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                             str(ROOT / "layout" / "ring_mixer.tcl")],
                            cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "does not set switch_fingers" in result.stderr + result.stdout
    assert not gds.exists()
