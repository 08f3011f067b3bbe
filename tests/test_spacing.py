# ------------------------------------------------------------------------------
# test_spacing.py    Metal space beside wide lines
# ------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from lagoon import spacing

METAL1, METAL2, METAL4 = 8, 10, 50
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def write_gds(folder, shapes, name="shapes.gds", extra_top=False):
    """A GDS of one top cell holding (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for number, *box in shapes:
        top.shapes(layout.layer(number, 0)).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell("other").shapes(layout.layer(METAL1, 0)).insert(db.DBox(0, 0, 1, 1))
    path = folder / name
    layout.write(str(path))
    return path


def two_lines(number, width, gap, run, other_width=None):
    """Two vertical lines side by side over run um, the left one width um wide."""
    other_width = width if other_width is None else other_width
    return [(number, 0.0, 0.0, width, run), (number, width + gap, 0.0, width + gap + other_width, run)]


def found(folder, shapes):
    return [(violation.rule.name, round(violation.space_um, 3), round(violation.run_um, 3))
            for violation in spacing.check(write_gds(folder, shapes))]


# ==============================================================================
# Each rule just inside and just past its limits
# ==============================================================================
@pytest.mark.parametrize("number, width, gap, run, expected", [
    (METAL4, 0.40, 0.23, 1.01, [("M4.e", 0.23, 1.01)]),
    (METAL4, 0.40, 0.24, 1.01, []),
    (METAL4, 0.40, 0.23, 1.00, []),
    (METAL4, 0.39, 0.23, 5.00, []),
    (METAL2, 2.00, 0.22, 5.00, [("M2.e", 0.22, 5.0)]),
    (METAL1, 0.31, 0.21, 1.01, [("M1.e", 0.21, 1.01)]),
    (METAL1, 0.31, 0.22, 1.01, []),
    (METAL1, 0.30, 0.21, 5.00, []),
    (METAL4, 10.01, 0.59, 10.01, [("M4.f", 0.59, 10.01)]),
    (METAL4, 10.01, 0.60, 10.01, []),
    (METAL4, 10.01, 0.59, 10.00, []),
    (METAL4, 10.00, 0.59, 12.00, []),
])
def test_rule_limits(tmp_path, number, width, gap, run, expected):
    assert found(tmp_path, two_lines(number, width, gap, run)) == expected


@pytest.mark.parametrize("widths", [(0.40, 0.20), (0.20, 0.40)])
def test_wide_line_beside_a_narrow_one_in_either_order(tmp_path, widths):
    assert found(tmp_path, two_lines(METAL4, widths[0], 0.22, 3.0, widths[1])) == [("M4.e", 0.22, 3.0)]


def test_narrow_lines_keep_the_plain_space(tmp_path):
    assert found(tmp_path, two_lines(METAL4, 0.20, 0.21, 5.0)) == []


def test_notch_of_one_polygon(tmp_path):
    shapes = [(METAL4, 0.0, 0.0, 2.0, 3.0), (METAL4, 2.22, 0.0, 4.22, 3.0), (METAL4, 0.0, -2.0, 4.22, 0.0)]
    assert found(tmp_path, shapes) == [("M4.e", 0.22, 3.0)]


def test_run_counts_only_the_wide_part(tmp_path):
    # A 0.3 um neck of 1.5 um continues a 1 um wide line; the neighbour faces both
    shapes = [(METAL4, 0.0, 0.0, 1.0, 0.9), (METAL4, 0.7, 0.9, 1.0, 2.4), (METAL4, 1.22, 0.0, 1.52, 2.4)]
    assert found(tmp_path, shapes) == []


def test_strip_end_under_a_rail_as_first_reported(tmp_path):
    # The IN0 strip's end of plan a at commit 59d3828, 0.21 um under the IF rail's stub
    shapes = [(METAL4, -66.03, 57.11, -63.63, 76.71), (METAL4, -65.33, 76.92, -23.25, 78.92)]
    violations = spacing.check(write_gds(tmp_path, shapes))
    assert [(v.rule.name, round(v.space_um, 3), round(v.run_um, 3), round(v.x_um, 3), round(v.y_um, 3))
            for v in violations] == [("M4.e", 0.21, 1.7, -64.48, 76.815)]


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(METAL4, 0)).insert(db.DBox(0, 0, 2, 3))
    top.shapes(layout.layer(METAL4, 0)).insert(db.DBox(12.22, 0, 14, 3))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 0.0)))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    assert [violation.rule.name for violation in spacing.check(path)] == ["M4.e"]


# ==============================================================================
# Inputs that can't be judged
# ==============================================================================
def test_missing_gds_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no such GDS"):
        spacing.check(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    with pytest.raises(spacing.SpacingError, match="can't be read"):
        spacing.check(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(spacing.SpacingError, match="2 top cells"):
        spacing.check(write_gds(tmp_path, two_lines(METAL4, 1.0, 0.3, 2.0), extra_top=True))


def test_layout_without_metal_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no shape on"):
        spacing.check(write_gds(tmp_path, [(1, 0.0, 0.0, 1.0, 1.0)]))


def test_slanted_pair_fails(tmp_path):
    # Two 2 um squares 0.22 um apart, turned by 45 degrees
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    turn = db.DCplxTrans(1.0, 45.0, False, 0.0, 0.0)
    for box in (db.DBox(0, 0, 2, 2), db.DBox(2.22, 0, 4.22, 2)):
        top.shapes(layout.layer(METAL4, 0)).insert(turn * db.DPolygon(box))
    path = tmp_path / "turned.gds"
    layout.write(str(path))
    with pytest.raises(spacing.SpacingError, match="not horizontal or vertical"):
        spacing.check(path)


def test_slanted_edge_away_from_a_close_pair_is_no_error(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(METAL4, 0)
    top.shapes(metal).insert(db.DBox(0, 0, 2, 5))
    top.shapes(metal).insert(db.DPolygon([db.DPoint(2.22, 0), db.DPoint(2.22, 5), db.DPoint(4.5, 7),
                                          db.DPoint(4.5, 0)]))
    path = tmp_path / "slanted.gds"
    layout.write(str(path))
    assert [(v.rule.name, round(v.run_um, 3)) for v in spacing.check(path)] == [("M4.e", 5.0)]


def test_command_line_exit_codes(tmp_path):
    clean = write_gds(tmp_path, two_lines(METAL4, 1.0, 0.30, 2.0), "clean.gds")
    broken = write_gds(tmp_path, two_lines(METAL4, 1.0, 0.22, 2.0), "broken.gds")

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "lagoon.spacing", *map(str, paths)], cwd=ROOT,
                              capture_output=True, text=True)

    assert run(clean).returncode == 0
    result = run(clean, broken)
    assert result.returncode == 1 and "broken.gds: M4.e 0.220 um" in result.stdout
    assert run(clean, tmp_path / "absent.gds").returncode == 2


# ==============================================================================
# Against the kit
# ==============================================================================
def test_rule_values_are_the_kits():
    rules = json.loads((KIT_DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for rule in spacing.RULES:
        prefix = "M1" if rule.layer == "Metal1" else "Mn"
        letter = rule.name[-1]
        assert (rule.space_um, rule.wider_um, rule.run_um) == (
            rules[f"{prefix}_{letter}"], rules[f"{prefix}_{letter}_w"], rules[f"{prefix}_{letter}_cr"]), rule.name


def test_wide_beside_narrow_as_the_kit_deck_reads_it(tmp_path):
    """A wide line beside a narrow one, which the kit's deck does flag, read by both."""
    shapes = two_lines(METAL2, 0.40, 0.22, 3.0, 0.20) + [(METAL4, 20.0, 0.0, 32.0, 12.0), (METAL4, 32.5, 0.0, 33.0, 12.0)]
    gds = write_gds(tmp_path, shapes)
    report = tmp_path / "kit.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(KIT_DRC / "ihp-sg13g2.drc"), "-rd", f"input={gds}",
                             "-rd", f"report={report}", "-rd", "topcell=top", "-rd", "run_mode=flat",
                             "-rd", "no_feol=true", "-rd", f"log={tmp_path / 'kit.log'}"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    database = __import__("klayout.rdb", fromlist=["rdb"]).ReportDatabase("")
    database.load(str(report))
    kit = set()
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        if name in ("M2.e", "M4.f"):
            box = db.DBox()
            for value in item.each_value():
                box += value.edge_pair().bbox()
            kit.add((name, round(box.center().x, 3), round(box.center().y, 3)))
    own = {(violation.rule.name, round(violation.x_um, 3), round(violation.y_um, 3))
           for violation in spacing.check(gds)}
    assert kit == own == {("M2.e", 0.51, 1.5), ("M4.f", 32.25, 6.0)}
