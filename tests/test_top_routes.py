# ------------------------------------------------------------------------------
# test_top_routes.py    Top-cell route lengths against their generator
# ------------------------------------------------------------------------------
import json
import re
from dataclasses import replace

import pytest

import conftest
from conftest import build_plan, design_of, read_sizes_file, run_generator, write_sizes
from lagoon import floorplan

TOLERANCE_UM = 0.01
CELLS        = ("ring_mixer", "polyphase_filter")


@pytest.fixture(scope="module", params=["a", "b"])
def built(request, tmp_path_factory):
    """A shipped plan's sizes.json and the top-cell generator's run over its built cells."""
    name = request.param
    build = build_plan(tmp_path_factory.mktemp(f"plan_{name}"), name,
                       [f"build/{name}/gds/{cell}.gds" for cell in CELLS])
    magic = build / "magic"
    result = run_generator("downconverter", build / "sizes.tcl", magic / "downconverter.gds", magic)
    assert result.returncode == 0, result.stderr
    return json.loads((build / "sizes.json").read_text()), result.stdout, build


def printed(stdout):
    """Block outline, centre gap and route lengths as the generator prints them."""
    block = re.search(r"(?m)^downconverter: (\S+) um x (\S+) um, centre gap (\S+) um$", stdout)
    assert block, stdout
    routes = dict(re.findall(r"(?m)^downconverter: (\w+) route (\S+) um$", stdout))
    assert sorted(routes) == ["IN0", "IN1", "IN2", "IN3", "OUT0", "OUT1", "OUT2", "OUT3"], stdout
    return tuple(map(float, block.groups())), {name: float(value) for name, value in routes.items()}


# ==============================================================================
# Lengths and gap of the shipped plans
# ==============================================================================
def test_routes_match_the_generator(built):
    description, stdout, _ = built
    (width, height, gap), routes = printed(stdout)
    top = floorplan.top_described(description)
    print(f"plan {description['plan']['name']}: IN {top.in_length_um:.3f} um, generator {routes['IN0']:.3f} um; "
          f"OUT {top.out_length_um:.3f} um, generator {routes['OUT0']:.3f} um; "
          f"centre gap {top.centre_gap_um:.2f} um, generator {gap:.2f} um")
    for name, length in routes.items():
        expected = top.in_length_um if name.startswith("IN") else top.out_length_um
        assert length == pytest.approx(expected, abs=TOLERANCE_UM), name
    assert top.centre_gap_um == pytest.approx(gap, abs=TOLERANCE_UM)
    assert (top.width_um, top.height_um) == pytest.approx((width, height), abs=TOLERANCE_UM)
    assert top.fits


def test_design_routes_are_its_sizes_routes(built):
    description, _, _ = built
    design = design_of(description["plan"]["name"])
    assert floorplan.top_routes(design) == floorplan.top_described(description)
    assert description["downconverter"]["if_routes"]["in_length_um"] == \
        pytest.approx(floorplan.top_routes(design).in_length_um, abs=1e-4)


# ==============================================================================
# Inputs that can't be drawn
# ==============================================================================
@pytest.mark.parametrize("section, key", [("downconverter", "return_length_um"), ("ring_mixer", "switch_fingers"),
                                          ("polyphase_filter", "resistor_lengths_um"), (None, "q_mixer_outputs")])
def test_missing_size_fails(built, section, key):
    description, _, _ = built
    damaged = json.loads(json.dumps(description))
    del (damaged[section] if section else damaged)[key]
    with pytest.raises(floorplan.FloorplanError, match=f"the sizes have no {key}"):
        floorplan.top_described(damaged)


def test_rectangular_dummy_fails_here_and_in_the_generator(built):
    description, _, build = built
    damaged = json.loads(json.dumps(description))
    damaged["downconverter"]["dummy_length_um"] += 0.5
    with pytest.raises(floorplan.FloorplanError, match="must be square"):
        floorplan.top_described(damaged)

    sizes = read_sizes_file(build / "sizes.tcl")
    sizes["dummy_length"] = float(sizes["dummy_length"]) + 0.5
    folder = build / "magic"
    result = run_generator("downconverter", write_sizes(build, sizes), folder / "refused.gds", folder)
    assert result.returncode == 1
    assert "must be square" in result.stderr


@pytest.mark.parametrize("change, message", [
    ({"q_swap": 2}, "q_swap must be 0 or 1"),
    ({"dummy_side": 0.0}, "must all be positive"),
    ({"return_width": -0.5}, "must all be positive"),
])
def test_wrong_top_size_fails(change, message):
    design = design_of("a")
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.route_plan(floorplan.filter_of(design.filter.geometry), floorplan.mixer_of(design.switch),
                             replace(design.top, **change))


def test_pin_off_the_edge_fails():
    design = design_of("a")
    plan = floorplan.filter_of(design.filter.geometry)
    x0, y0, x1, y1 = plan.pin("OUT")
    with pytest.raises(floorplan.FloorplanError, match="OUT0 does not end on the cell edge"):
        floorplan.filter_pins(plan.edge, (plan.pin("IN"), (x0 - 1.0, y0, x1 - 1.0, y1)), 40.0)


def test_block_outside_the_box_is_flagged():
    # A mixer 60 um wider still gets its lengths, where the generator stops
    design = design_of("a")
    mixer = floorplan.mixer_of(design.switch)
    wide = floorplan.route_plan(floorplan.filter_of(design.filter.geometry), replace(mixer, x1=mixer.x1 + 30.0),
                                design.top)
    assert wide.width_um > floorplan.BOX_SIDE_UM
    assert not wide.fits
    assert wide.in_length_um > floorplan.top_routes(design).in_length_um


def test_no_gap_within_the_search_fails(monkeypatch):
    design = design_of("a")
    mixer = floorplan.mixer_of(design.switch)
    monkeypatch.setattr(floorplan, "SEARCH_SIDE_UM", floorplan.BOX_SIDE_UM)
    floorplan.cell_routes.cache_clear()
    with pytest.raises(floorplan.FloorplanError, match="no centre gap fits the IF routes' teeth within 150 um"):
        floorplan.route_plan(floorplan.filter_of(design.filter.geometry), replace(mixer, x1=mixer.x1 + 30.0),
                             design.top)
    floorplan.cell_routes.cache_clear()


def test_size_reports_a_block_outside_the_box(run_lagoon, tmp_path):
    # The 600 MHz edge plan's wider switches push the block past the box
    result = run_lagoon("size", conftest.CASES / "plans" / "if_600_edge.toml", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    routes = json.loads((tmp_path / "out" / "sizes.json").read_text())["downconverter"]["if_routes"]
    assert routes["fits_box"] is False
    assert f"the top cell is drawn {routes['width_um']:.2f} um by {routes['height_um']:.2f} um" in result.stdout
    assert "outside the area target's 150 um by 150 um box" in result.stdout
