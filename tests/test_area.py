# ------------------------------------------------------------------------------
# test_area.py    Block area estimate against the drawn block
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from lagoon import devices, output, sizing
from conftest import design_of, run_generator


def draw(folder, cell):
    gds = folder / f"{cell}.gds"
    result = run_generator(cell, folder / "sizes.tcl", gds, folder)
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
    assert estimate == pytest.approx(drawn, rel=0.002)
    assert drawn <= sizing.BOX_SIDE_UM ** 2
