# ------------------------------------------------------------------------------
# test_mixer_fold.py    Ring mixer bias resistors in series segments
# ------------------------------------------------------------------------------
import pytest

from conftest import built_layout, run_generator, write_sizes
from lagoon import floorplan

TOLERANCE_UM = 0.02

# Plan a's switch and capacitor with a bias resistor of a low LO plan.  A
# length of 30.07 um splits into neither 2 nor 3 whole 10 nm segments.
MIXER = {
    "switch_width":    20.0,
    "switch_length":   0.13,
    "switch_fingers":  5,
    "coupling_width":  15.99,
    "coupling_length": 15.99,
    "coupling_count":  1,
    "bias_width":      0.5,
    "bias_length":     30.07,
    "bias_segments":   1,
}


def outline(layout):
    box = layout.top_cell().dbbox()
    return box.left, box.bottom, box.right, box.top


def plan_of(sizes):
    return floorplan.mixer_floorplan(sizes["switch_width"], sizes["switch_fingers"], sizes["switch_length"],
                                     sizes["coupling_width"], sizes["coupling_length"], sizes["bias_width"],
                                     sizes["bias_length"], sizes["bias_segments"])


# ==============================================================================
# Outline against the floorplan
# ==============================================================================
@pytest.mark.parametrize("segments", [2, 3])
def test_folded_mixer_outline(tmp_path, segments):
    sizes = dict(MIXER, bias_segments=segments)
    layout = built_layout("ring_mixer", tmp_path, sizes)
    assert outline(layout) == pytest.approx(plan_of(sizes).bounding_box, abs=TOLERANCE_UM)


def test_three_segments_make_a_shorter_mixer(tmp_path):
    heights = {}
    for segments in (1, 3):
        folder = tmp_path / f"segments_{segments}"
        folder.mkdir()
        sizes = dict(MIXER, bias_length=30.0, bias_segments=segments)
        heights[segments] = outline(built_layout("ring_mixer", folder, sizes))[3]
        assert heights[segments] == pytest.approx(plan_of(sizes).bounding_box[3], abs=TOLERANCE_UM)
    assert heights[3] < heights[1] - 15.0


# ==============================================================================
# Generator refuses a bad segment count
# ==============================================================================
@pytest.mark.parametrize("value", [0, 1.5])
def test_generator_refuses_a_segment_count(tmp_path, value):
    gds = tmp_path / "ring_mixer.gds"
    gds.write_text("stale")
    result = run_generator("ring_mixer", write_sizes(tmp_path, dict(MIXER, bias_segments=value)), gds, tmp_path)
    assert result.returncode == 1
    assert f"ring_mixer.tcl: bias_segments must be a whole number of at least 1, not {value}" in result.stderr
    assert not gds.exists()


def test_generator_needs_a_segment_count(tmp_path):
    sizes = {name: value for name, value in MIXER.items() if name != "bias_segments"}
    gds = tmp_path / "ring_mixer.gds"
    gds.write_text("stale")
    result = run_generator("ring_mixer", write_sizes(tmp_path, sizes), gds, tmp_path)
    assert result.returncode == 1
    assert "does not set bias_segments" in result.stderr
    assert not gds.exists()
