# ------------------------------------------------------------------------------
# test_layout_range.py    Top cell built at the corners of the plan range
# ------------------------------------------------------------------------------
import json
import os
import re
import subprocess

import klayout.db as db
import pytest

import conftest
from conftest import ROOT, run_generator
from lagoon import floorplan, spacing

CELLS = ("ring_mixer", "polyphase_filter", "downconverter")

# Lowest and highest LO, each with the LO above and below the RF and the IF
# at its own end of the range, and a plan whose bias resistors fold
CORNER_PLANS = ["rf_low_edge", "lo_low_edge", "rf_high_edge", "if_600_edge", "fold_lo_1ghz"]


def drawn_outline(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


@pytest.fixture(scope="module", params=CORNER_PLANS)
def corner_build(request, tmp_path_factory):
    """A corner plan sized by the tool, its three cells drawn and the top cell's GDS fixed."""
    folder = tmp_path_factory.mktemp(request.param)
    sized = subprocess.run([os.sys.executable, "-m", "lagoon", "size",
                            str(conftest.CASES / "plans" / f"{request.param}.toml"), "--out", str(folder)],
                           cwd=folder, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert sized.returncode == 0, sized.stderr
    magic = folder / "magic"
    magic.mkdir()
    printed = {}
    for cell in CELLS:
        result = run_generator(cell, folder / "sizes.tcl", magic / f"{cell}.gds", magic)
        assert result.returncode == 0 and (magic / f"{cell}.gds").is_file(), \
            f"{request.param}: {cell} did not build\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
        printed[cell] = result.stdout
    fixed = folder / "downconverter.gds"
    step = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), str(ROOT / "layout" / "fix_gds.py"),
                           str(magic / "downconverter.gds"), str(fixed)], capture_output=True, text=True)
    assert step.returncode == 0, step.stderr
    return json.loads((folder / "sizes.json").read_text()), sized.stdout, printed["downconverter"], fixed


# ==============================================================================
# Every corner plan that sizes builds
# ==============================================================================
def test_corner_plan_builds_within_its_estimate(corner_build):
    description, _, _, gds = corner_build
    routes = description["downconverter"]["if_routes"]
    width, height = drawn_outline(gds)
    error = floorplan.outline_error((routes["width_um"], routes["height_um"]), (width, height))
    print(f"{description['plan']['name']}: drawn {width:.2f} x {height:.2f} um, estimate "
          f"{routes['width_um']:.2f} x {routes['height_um']:.2f} um, {100.0 * error:.2f} % apart")
    assert error <= floorplan.OUTLINE_TOLERANCE


def test_block_outside_the_box_states_its_miss(corner_build):
    description, tool_said, generator_said, _ = corner_build
    routes = description["downconverter"]["if_routes"]
    outside = max(routes["width_um"], routes["height_um"]) > floorplan.BOX_SIDE_UM
    assert routes["fits_box"] is not outside
    tool_miss = re.search(r"miss, the top cell is drawn (\S+) um by (\S+) um", tool_said)
    generator_miss = re.search(r"(?m)^downconverter: miss, the block is (\S+) um by (\S+) um", generator_said)
    assert bool(tool_miss) is outside and bool(generator_miss) is outside
    if outside:
        assert float(tool_miss[1]) == pytest.approx(float(generator_miss[1]), abs=0.01)
        assert float(tool_miss[2]) == pytest.approx(float(generator_miss[2]), abs=0.01)


def test_corner_plan_keeps_the_wide_line_space(corner_build):
    description, _, _, gds = corner_build
    violations = spacing.check(gds)
    assert not violations, f"{description['plan']['name']}: " + "; ".join(map(str, violations))


def test_block_outside_the_box_is_a_listed_miss(corner_build):
    description, _, _, _ = corner_build
    if description["downconverter"]["if_routes"]["fits_box"]:
        return
    pending = (ROOT / "signoff" / "pending").read_text().split()
    assert f"miss:layout:box_{description['plan']['name']}" in pending


# ==============================================================================
# Outline comparison
# ==============================================================================
@pytest.mark.parametrize("estimate, drawn, within", [
    ((100.0, 100.0), (100.0, 100.0), True),
    ((102.9, 100.0), (100.0, 100.0), True),
    ((100.0, 97.1),  (100.0, 100.0), True),
    ((105.0, 100.0), (100.0, 100.0), False),
    ((100.0, 105.0), (100.0, 100.0), False),
    ((100.0, 100.0), (105.0, 100.0), False),
    ((100.0, 100.0), (100.0, 95.0),  False),
])
def test_outline_within_three_percent(estimate, drawn, within):
    assert (floorplan.outline_error(estimate, drawn) <= floorplan.OUTLINE_TOLERANCE) is within


def test_outline_error_takes_the_worse_side_in_either_order():
    assert floorplan.outline_error((104.0, 101.0), (100.0, 100.0)) == pytest.approx(0.04)
    assert floorplan.outline_error((101.0, 104.0), (100.0, 100.0)) == pytest.approx(0.04)


@pytest.mark.parametrize("estimate, drawn", [
    ((100.0,), (100.0, 100.0)),
    ((100.0, 0.0), (100.0, 100.0)),
    (("wide", 100.0), (100.0, 100.0)),
    ((100.0, float("nan")), (100.0, 100.0)),
    ((100.0, 100.0), (-1.0, 100.0)),
])
def test_garbled_outline_fails(estimate, drawn):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.outline_error(estimate, drawn)


def test_folded_plan_fits_its_box(run_lagoon, tmp_path):
    result = run_lagoon("size", conftest.CASES / "plans" / "fold_lo_1ghz.toml", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    description = json.loads((tmp_path / "out" / "sizes.json").read_text())
    assert description["ring_mixer"]["bias_segments"] > 1
    assert description["downconverter"]["if_routes"]["fits_box"]


# ==============================================================================
# Bias segments chosen for the box
# ==============================================================================
def pick(monkeypatch, outlines, refused=()):
    """Segments that folded_top picks where each count gives the outline (w, h)."""
    def mixer(switch_sizes, segments):
        if segments in refused or segments not in outlines:
            raise floorplan.FloorplanError("the outer gate stack leaves no room for the LO bridge")
        return segments

    def routes(filter_plan, mixer_plan, top):
        width, height = outlines[mixer_plan]
        return floorplan.TopRoutes(100.0, 30.0, 20.0, width, height)

    monkeypatch.setattr(floorplan, "mixer_of", mixer)
    monkeypatch.setattr(floorplan, "route_plan", routes)
    switch_sizes = type("Switch", (), {"bias_length_um": 30.0})()
    return floorplan.folded_top(None, switch_sizes, None)[0]


@pytest.mark.parametrize("outlines, segments", [
    ({1: (140.0, 149.0), 2: (130.0, 140.0)},                     1),
    ({1: (140.0, 160.0), 2: (150.5, 148.0), 3: (149.0, 149.0)},  3),
    ({1: (160.0, 140.0), 2: (155.0, 150.0), 3: (170.0, 140.0)},  2),
    ({1: (170.0, 140.0), 2: (155.0, 150.0), 3: (160.0, 140.0)},  2),
    ({1: (140.0, 160.0), 2: (160.0, 140.0)},                     1),
])
def test_fewest_segments_that_fit_else_the_shortest_longer_side(monkeypatch, outlines, segments):
    assert pick(monkeypatch, outlines) == segments


def test_refused_fold_stops_the_search(monkeypatch):
    assert pick(monkeypatch, {1: (140.0, 160.0), 2: (140.0, 155.0), 3: (140.0, 140.0)}, refused={3}) == 2


def test_refused_single_segment_fails(monkeypatch):
    with pytest.raises(floorplan.FloorplanError, match="LO bridge"):
        pick(monkeypatch, {1: (140.0, 160.0)}, refused={1})
