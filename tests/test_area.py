# ------------------------------------------------------------------------------
# test_area.py    Block area estimate against the drawn block
# ------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db
import pytest

from lagoon import devices, output, sizing
from conftest import ROOT, design_of

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")


def draw(folder, cell):
    gds = folder / f"{cell}.gds"
    environment = dict(os.environ, SIZES=str(folder / "sizes.tcl"), GDS_OUT=str(gds))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(ROOT / "layout" / f"{cell}.tcl")],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0 and gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return gds


@pytest.mark.parametrize("name", ["a"])
def test_block_estimate_against_drawn_block(name, tmp_path):
    design = design_of(name)
    description = output.describe(design.plan, design, devices.load_switch_data(), devices.load_passive_data())
    output.write(tmp_path, description)
    for cell in ("ring_mixer", "polyphase_filter"):
        draw(tmp_path, cell)
    layout = db.Layout()
    layout.read(str(draw(tmp_path, "downconverter")))
    box = layout.top_cell().dbbox()
    drawn = box.width() * box.height()
    estimate = description["downconverter"]["block_area_um2"]
    print(f"plan {name}: drawn {box.width():.2f} x {box.height():.2f} um = {drawn:.0f} um2, estimate {estimate:.0f} um2")
    assert estimate == pytest.approx(drawn, rel=0.05)
    assert drawn <= sizing.BOX_SIDE_UM ** 2
