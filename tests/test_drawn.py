# ------------------------------------------------------------------------------
# test_drawn.py    Drawn lengths of filter pin nets on small GDS
# ------------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import pytest

from lagoon import drawn
from conftest import ROOT

METAL3   = 30
METAL4   = 50
METAL5   = 67
VIA3     = 49
VIA4     = 66

# Filter pins about the filter's origin: metal, box (um)
PINS = {
    "IN0": (METAL4, (0.0, 0.0, 1.0, 1.0)),
    "IN1": (METAL4, (0.0, 10.0, 1.0, 11.0)),
}
ORIGIN = (10.0, 20.0)


def make_gds(path, wires, pins=PINS, placement=None, filters=1, filter_wires=(), labels=True, pin_boxes=True):
    """A top cell downconverter with the filter placed and wires of its own.

    wires and filter_wires are (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("downconverter")
    cell = layout.create_cell("polyphase_filter")

    for name, (layer, box) in pins.items():
        x0, y0, x1, y1 = box
        if pin_boxes:
            cell.shapes(layout.layer(layer, 2)).insert(db.DBox(x0, y0, x1, y1))
        if labels:
            centre = db.DTrans(db.DVector((x0 + x1) / 2.0, (y0 + y1) / 2.0))
            cell.shapes(layout.layer(layer, 25)).insert(db.DText(name, centre))
            cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))
    for layer, x0, y0, x1, y1 in filter_wires:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))

    placement = placement or db.DCplxTrans(db.DVector(*ORIGIN))
    for index in range(filters):
        shift = db.DCplxTrans(db.DVector(0.0, 200.0 * index))
        top.insert(db.DCellInstArray(cell.cell_index(), shift * placement))
    for layer, x0, y0, x1, y1 in wires:
        top.shapes(layout.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def wire(layer, length, y, x=ORIGIN[0], width=1.0):
    """A straight wire leaving the pin at height y eastwards, flush at both ends."""
    return (layer, x, ORIGIN[1] + y, x + length, ORIGIN[1] + y + width)


def two_routes(path, first, second):
    return make_gds(path, [wire(METAL4, first, 0.0), wire(METAL4, second, 10.0)])


# ==============================================================================
# Hand-calculated L-shaped wire
# ==============================================================================
def test_l_shaped_wire(tmp_path):
    # 1 um wide, 20 um east along y 20..21, then north 14 um from its far end.
    # Centre line 19.5 + 14.5 = 34 um, merged area 20 + 14 = 34 um2.
    gds = make_gds(tmp_path / "l.gds", [
        (METAL4, 10.0, 20.0, 30.0, 21.0),
        (METAL4, 29.0, 20.0, 30.0, 35.0),
    ], pins={"IN0": PINS["IN0"]})
    nets = drawn.measure(gds, 1.0, names=("IN0",))
    assert nets["IN0"].areas == pytest.approx({"Metal4": 34.0})
    assert nets["IN0"].length == pytest.approx(34.0)
    assert nets["IN0"].layer == "Metal4"

    # The same wire measured at twice the width reads half the length
    assert drawn.measure(gds, 2.0, names=("IN0",))["IN0"].length == pytest.approx(17.0)


# ==============================================================================
# Connectivity
# ==============================================================================
def test_vias_join_layers_and_overlap_alone_does_not(tmp_path):
    gds = make_gds(tmp_path / "stack.gds", [
        (METAL4, 10.0, 20.0, 20.0, 21.0),
        (VIA4,   19.2, 20.2, 19.8, 20.8),
        (METAL5, 19.0, 20.0, 27.0, 21.0),
        (VIA3,   11.2, 20.2, 11.8, 20.8),
        (METAL3, 11.0, 15.0, 12.0, 21.0),
        # Metal5 over the Metal4 wire without a via, and a cut beside it
        (METAL5, 12.0, 19.0, 13.0, 30.0),
        (VIA4,   14.0, 22.0, 14.6, 22.6),
        (METAL5, 13.9, 21.9, 18.0, 22.7),
    ], pins={"IN0": PINS["IN0"]})
    net = drawn.measure(gds, 1.0, names=("IN0",))["IN0"]
    assert net.areas == pytest.approx({"Metal3": 6.0, "Metal4": 10.0, "Metal5": 8.0})
    assert net.length == pytest.approx(24.0)


def test_route_that_ends_on_the_pin_edge_is_joined(tmp_path):
    gds = make_gds(tmp_path / "edge.gds", [(METAL4, 11.0, 20.0, 16.0, 21.0)], pins={"IN0": PINS["IN0"]})
    assert drawn.measure(gds, 1.0, names=("IN0",))["IN0"].length == pytest.approx(5.0)


def test_subcell_shapes_are_left_out(tmp_path):
    gds = make_gds(tmp_path / "subcell.gds", [wire(METAL4, 6.0, 0.0)], pins={"IN0": PINS["IN0"]},
                   filter_wires=[(METAL4, 0.0, 0.0, 40.0, 1.0), (METAL5, 0.0, 0.0, 40.0, 1.0)])
    assert drawn.measure(gds, 1.0, names=("IN0",))["IN0"].areas == pytest.approx({"Metal4": 6.0})


def test_pins_follow_a_rotated_filter(tmp_path):
    # Turned a quarter counter-clockwise about the origin, IN1's box
    # (0, 10)..(1, 11) lands on (-11, 0)..(-10, 1) before the shift
    placement = db.DCplxTrans(1.0, 90.0, False, db.DVector(*ORIGIN))
    gds = make_gds(tmp_path / "turned.gds", [
        (METAL4, -3.0, 20.0, -1.0, 21.0),
        (METAL4,  2.0, 20.0,  9.0, 21.0),
    ], placement=placement)
    nets = drawn.measure(gds, 1.0, names=("IN0", "IN1"))
    assert nets["IN0"].length == pytest.approx(7.0)
    assert nets["IN1"].length == pytest.approx(2.0)


# ==============================================================================
# Length spread against its tolerance
# ==============================================================================
@pytest.mark.parametrize("second, agrees", [(10.49, True), (10.51, False)])
@pytest.mark.parametrize("order", ["IN0 short", "IN1 short"])
def test_spread_at_the_tolerance(tmp_path, second, agrees, order):
    lengths = (10.0, second) if order == "IN0 short" else (second, 10.0)
    nets = drawn.measure(two_routes(tmp_path / "pair.gds", *lengths), 1.0, names=("IN0", "IN1"))
    values = {name: net.length for name, net in nets.items()}
    least, greatest, gap = drawn.spread(values)
    assert (least, greatest) == (("IN0", "IN1") if order == "IN0 short" else ("IN1", "IN0"))
    assert gap == pytest.approx(second - 10.0)
    assert drawn.alike(values) is agrees


@pytest.mark.parametrize("values, least, greatest", [
    ({"IN0": 1.0, "IN1": 5.0, "IN2": 3.0, "IN3": 4.0}, "IN0", "IN1"),
    ({"IN0": 5.0, "IN1": 1.0, "IN2": 3.0, "IN3": 4.0}, "IN1", "IN0"),
    ({"IN0": 3.0, "IN1": 4.0, "IN2": 5.0, "IN3": 1.0}, "IN3", "IN2"),
    ({"IN0": 3.0, "IN1": 4.0, "IN2": 1.0, "IN3": 5.0}, "IN2", "IN3"),
])
def test_spread_names_least_and_greatest(values, least, greatest):
    assert drawn.spread(values) == (least, greatest, 4.0)


def test_spread_of_one_value_is_refused():
    with pytest.raises(drawn.DrawnError, match="two values"):
        drawn.spread({"IN0": 1.0})


# ==============================================================================
# Missing and damaged input
# ==============================================================================
def test_missing_gds(tmp_path):
    with pytest.raises(drawn.DrawnError, match="no such GDS"):
        drawn.measure(tmp_path / "none.gds", 1.0)


def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(drawn.DrawnError, match="can't be read"):
        drawn.measure(path, 1.0)


@pytest.mark.parametrize("width", [0.0, -1.2, float("nan")])
def test_width_must_be_positive(tmp_path, width):
    gds = two_routes(tmp_path / "pair.gds", 5.0, 5.0)
    with pytest.raises(drawn.DrawnError, match="above zero"):
        drawn.measure(gds, width, names=("IN0", "IN1"))


@pytest.mark.parametrize("filters, message", [(0, "0 instances"), (2, "2 instances")])
def test_one_filter_instance_is_needed(tmp_path, filters, message):
    gds = make_gds(tmp_path / "count.gds", [wire(METAL4, 5.0, 0.0)], filters=filters)
    with pytest.raises(drawn.DrawnError, match=message):
        drawn.measure(gds, 1.0, top="downconverter", names=("IN0",))


def test_missing_label(tmp_path):
    gds = two_routes(tmp_path / "pair.gds", 5.0, 5.0)
    with pytest.raises(drawn.DrawnError, match="no label IN2"):
        drawn.measure(gds, 1.0, names=("IN0", "IN2"))


def test_label_without_pin_shape(tmp_path):
    gds = make_gds(tmp_path / "bare.gds", [wire(METAL4, 5.0, 0.0)], pin_boxes=False)
    with pytest.raises(drawn.DrawnError, match="no pin shape"):
        drawn.measure(gds, 1.0, names=("IN0",))


def test_pin_without_route(tmp_path):
    gds = make_gds(tmp_path / "open.gds", [wire(METAL4, 5.0, 0.0)])
    with pytest.raises(drawn.DrawnError, match="meets filter pin IN1"):
        drawn.measure(gds, 1.0, names=("IN0", "IN1"))


def test_unknown_top_cell(tmp_path):
    gds = two_routes(tmp_path / "pair.gds", 5.0, 5.0)
    with pytest.raises(drawn.DrawnError, match="no cell chip"):
        drawn.measure(gds, 1.0, top="chip", names=("IN0", "IN1"))


# ==============================================================================
# Command line
# ==============================================================================
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lagoon.drawn", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_table(tmp_path):
    result = command(two_routes(tmp_path / "pair.gds", 5.0, 7.0), "--width-um", 1.0, "--pins", "IN0", "IN1")
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()}
    assert rows["IN0"][-1] == "5.00"
    assert rows["IN1"][-1] == "7.00"
    assert "IN spread 2.00 um" in result.stdout


def test_command_fails_on_a_missing_gds(tmp_path):
    result = command(tmp_path / "none.gds", "--width-um", 1.2)
    assert result.returncode == 1
    assert "no such GDS" in result.stderr
