# ------------------------------------------------------------------------------
# test_floorplan.py    Cell outlines against the built layouts
# ------------------------------------------------------------------------------
import json

import klayout.db as db
import pytest

import conftest
from conftest import build_plan
from lagoon import floorplan

TOLERANCE_UM = 0.02
CELLS = ("polyphase_filter", "ring_mixer")


@pytest.fixture(scope="module", params=["a", "b"])
def built(request, tmp_path_factory):
    """A shipped plan's sizes.json and both cells' GDS, as the Makefile builds them."""
    name = request.param
    build = build_plan(tmp_path_factory.mktemp(f"plan_{name}"), name,
                       [f"build/{name}/gds/{cell}.gds" for cell in CELLS])
    layouts = {}
    for cell in CELLS:
        layouts[cell] = db.Layout()
        layouts[cell].read(str(build / "gds" / f"{cell}.gds"))
    return json.loads((build / "sizes.json").read_text()), layouts


def outline(layout):
    box = layout.top_cell().dbbox()
    return box.left, box.bottom, box.right, box.top


def labels(layout):
    """Pin label positions by name (um)."""
    found = {}
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def centre(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) / 2.0, (y0 + y1) / 2.0


def turned(turns, x, y):
    for _ in range(turns):
        x, y = -y, x
    return x, y


# ==============================================================================
# Polyphase filter
# ==============================================================================
def test_filter_outline(built):
    description, layouts = built
    plan = floorplan.filter_described(description)
    edge = plan.edge
    assert outline(layouts["polyphase_filter"]) == pytest.approx((-edge, -edge, edge, edge), abs=TOLERANCE_UM)


def test_filter_pins(built):
    description, layouts = built
    plan = floorplan.filter_described(description)
    found = labels(layouts["polyphase_filter"])
    for kind in ("IN", "OUT"):
        for phase in range(4):
            expected = turned(phase, *centre(plan.pin(kind)))
            assert found[f"{kind}{phase}"] == pytest.approx(expected, abs=TOLERANCE_UM), f"{kind}{phase}"


def test_filter_of_the_design_matches_its_sizes(built):
    description, _ = built
    design = conftest.design_of(description["plan"]["name"])
    assert floorplan.filter_of(design.filter.geometry) == floorplan.filter_described(description)


@pytest.mark.parametrize("lengths", [[10.0, 14.0, 10.0, 10.0], [14.0, 10.0, 10.0, 10.0]])
def test_longest_resistor_of_any_phase_sets_the_frame(lengths):
    plan = floorplan.filter_floorplan(1.5, 1.5, 12.0, 12.0, lengths, [15.0] * 4)
    assert plan == floorplan.filter_floorplan(1.5, 1.5, 12.0, 12.0, [14.0] * 4, [15.0] * 4)
    assert plan.r1_length == 14.0


def test_filter_with_one_long_resistor_against_its_generator(tmp_path):
    sizes = {"filter_r1_width": 1.5, "filter_r2_width": 1.5, "filter_cap_width": 12.23, "filter_cap_length": 12.23}
    lengths = {1: [11.51, 30.0, 11.51, 11.51], 2: [15.61] * 4}
    for stage, values in lengths.items():
        sizes.update({f"filter_r{stage}_length_{phase}": value for phase, value in enumerate(values)})
    layout = conftest.built_layout("polyphase_filter", tmp_path, sizes)
    plan = floorplan.filter_floorplan(1.5, 1.5, 12.23, 12.23, lengths[1], lengths[2])
    edge = plan.edge
    assert outline(layout) == pytest.approx((-edge, -edge, edge, edge), abs=TOLERANCE_UM)
    assert edge > floorplan.filter_floorplan(1.5, 1.5, 12.23, 12.23, [11.51] * 4, lengths[2]).edge


# ==============================================================================
# Ring mixer
# ==============================================================================
def test_mixer_outline(built):
    description, layouts = built
    plan = floorplan.mixer_described(description)
    assert outline(layouts["ring_mixer"]) == pytest.approx(plan.bounding_box, abs=TOLERANCE_UM)
    assert plan.width == pytest.approx(2.0 * plan.x1)


@pytest.mark.parametrize("rail, side", [("IFP", -1), ("IFN", 1), ("RFP", -1), ("RFN", 1), ("VG", -1)])
def test_mixer_rails(built, rail, side):
    # Each rail's pin sits at its own end of the rail, a pin length long
    description, layouts = built
    plan = floorplan.mixer_described(description)
    y0, y1 = plan.rails[rail]
    x = side * (plan.x1 - floorplan.PIN_LENGTH_UM / 2.0)
    assert labels(layouts["ring_mixer"])[rail] == pytest.approx((x, (y0 + y1) / 2.0), abs=TOLERANCE_UM)


def test_mixer_of_the_design_matches_its_sizes(built):
    description, _ = built
    design = conftest.design_of(description["plan"]["name"])
    assert floorplan.mixer_of(design.switch) == floorplan.mixer_described(description)


# Tcl's round takes halves away from zero, where Python's round goes to even
@pytest.mark.parametrize("value, rounded", [(0.125, 0.13), (-0.125, -0.13), (0.625, 0.63), (11.514, 11.51)])
def test_sizes_round_as_tcl_does(value, rounded):
    assert floorplan.snap(value) == pytest.approx(rounded, abs=1e-12)
