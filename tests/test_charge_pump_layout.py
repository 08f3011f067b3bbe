# ------------------------------------------------------------------------------
# test_charge_pump_layout.py    Charge pump generator, arrays and pins
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

import conftest
from conftest import CASES

SIZES = CASES / "sizes"
BUILT = ["charge_pump_small", "charge_pump_middle", "charge_pump_large"]

PORTS = ["UP", "UPB", "DN", "DNB", "OUT", "IREF", "VDD", "VSS"]

# Metal1 to TopMetal1: drawn on datatype 0, labelled on datatype 25
METALS = [8, 10, 30, 50, 67, 126]
LABEL  = 25
ACTIV  = (1, 0)

# Instance name property that Magic writes
NAME = 61

# Matched arrays in the order of their first row
INTERLEAVED = {
    "nsrc":        ["MN1", "MN3", "MN5"],
    "ncas":        ["MN2", "MN4", "MN6"],
    "psrc":        ["MP1", "MP3"],
    "pcas":        ["MP2", "MP4"],
    "pair":        ["MN9", "MN10"],
    "ppair":       ["MP7", "MP8"],
    "ntail":       ["MN11"],
    "ptail":       ["MP9"],
    "load":        ["MN12", "MN13"],
    "outmirror":   ["MP10", "MP12"],
    "dumpmirror":  ["MP11", "MP13"],
    "nout":        ["MN14"],
    "pout":        ["MP14"],
}
SIDE_BY_SIDE = {
    "nswitch": ["MN7", "MN8"],
    "pswitch": ["MP5", "MP6"],
}
GROUPS = sorted(INTERLEAVED) + sorted(SIDE_BY_SIDE)


def read_sizes(name):
    return conftest.read_sizes_file(SIZES / f"{name}.tcl")


def run_generator(folder, sizes):
    return conftest.generate("charge_pump", folder, sizes)


def assert_refused(folder, sizes, message):
    (folder / "charge_pump.gds").write_text("stale")
    result, gds = run_generator(folder, sizes)
    assert result.returncode != 0
    assert message in result.stderr + result.stdout
    assert not gds.exists()


# ==============================================================================
# Generator refuses an incomplete or wrong sizes file
# ==============================================================================
@pytest.mark.parametrize("missing", [name for name in read_sizes("charge_pump_small") if name != "cp_iref"])
def test_generator_needs_every_pump_size(tmp_path, missing):
    sizes = {name: value for name, value in read_sizes("charge_pump_small").items() if name != missing}
    assert_refused(tmp_path, sizes, f"does not set {missing}")


@pytest.mark.parametrize("fingers", ["2.5", "0", "two"])
def test_generator_refuses_a_finger_count_that_is_not_whole(tmp_path, fingers):
    sizes = dict(read_sizes("charge_pump_small"), cp_pair_fingers=fingers)
    assert_refused(tmp_path, sizes, f"cp_pair_fingers must be a whole number of at least 1, not {fingers}")


@pytest.mark.parametrize("side", ["1.99", "30.01", "wide"])
def test_generator_refuses_a_capacitor_side_outside_the_kit_range(tmp_path, side):
    sizes = dict(read_sizes("charge_pump_small"), cp_ccomp_length=side)
    assert_refused(tmp_path, sizes, f"cp_ccomp_length must lie between 2.0 and 30.0 um, not {side}")


# ==============================================================================
# Built layout
# ==============================================================================
# Each case is built once and shared by every test of the module
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    layouts = {}

    def run(name, sizes):
        if name not in layouts:
            folder = tmp_path_factory.mktemp(name)
            layouts[name] = conftest.built_layout("charge_pump", folder, sizes)
        return layouts[name]
    return run


@pytest.fixture(params=BUILT)
def built(request, build):
    return build(request.param, read_sizes(request.param))


def units(layout):
    """Named units and dummies of the top cell as (group, device, x, y) in um."""
    found = []
    for instance in layout.top_cell().each_inst():
        cell = instance.cell.name
        if not cell.startswith("charge_pump_") or cell.count("_") != 3:
            continue
        group = cell.split("_")[2]
        name = instance.property(NAME)
        device = "dummy" if "_dummy_" in name else name.rsplit("_", 1)[0]
        found.append((group, device, instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y))
    return found


def rows_of(layout, group):
    """Device names of each row of an array, bottom up and left to right."""
    rows = []
    for entry in sorted((entry for entry in units(layout) if entry[0] == group), key=lambda entry: entry[3]):
        if rows and abs(entry[3] - rows[-1][-1][3]) < 1.0:
            rows[-1].append(entry)
        else:
            rows.append([entry])
    return [[entry[1] for entry in sorted(row, key=lambda entry: entry[2])] for row in rows]


def test_every_port_is_labelled_on_metal(built):
    top = built.top_cell()
    found = {}
    for number in METALS:
        drawn = db.Region(top.shapes(built.layer(number, 0)))
        for shape in top.shapes(built.layer(number, LABEL)).each():
            if shape.is_text():
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                on_metal = not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                found[shape.text.string] = on_metal
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), found


@pytest.mark.parametrize("group", GROUPS)
def test_every_row_ends_in_dummies(built, group):
    rows = rows_of(built, group)
    assert rows
    for row in rows:
        assert row[0] == "dummy" and row[-1] == "dummy"
        assert "dummy" not in row[1:-1]


# Rows run ABC CBA ABC, each from the other end of the row below, and
# hold the same count of every device
@pytest.mark.parametrize("group", sorted(INTERLEAVED))
def test_matched_devices_interleave(built, group):
    names = INTERLEAVED[group]
    for index, row in enumerate(rows_of(built, group)):
        inner = row[1:-1]
        assert len(inner) % len(names) == 0
        blocks = [inner[start:start + len(names)] for start in range(0, len(inner), len(names))]
        for number, block in enumerate(blocks):
            forward = (number + index) % 2 == 0
            assert block == (names if forward else names[::-1]), (index, row)


@pytest.mark.parametrize("group", sorted(SIDE_BY_SIDE))
def test_switch_pairs_sit_side_by_side(built, group):
    first, second = SIDE_BY_SIDE[group]
    [row] = rows_of(built, group)
    inner = row[1:-1]
    half = len(inner) // 2
    assert inner == [first] * half + [second] * half


# A dummy is drawn with the diffusion of the units it flanks
@pytest.mark.parametrize("group", GROUPS)
def test_dummies_match_their_units(built, group):
    outlines = {}
    for cell in built.each_cell():
        if cell.name.startswith(f"charge_pump_{group}_"):
            activ = db.Region(cell.shapes(built.layer(*ACTIV))).bbox()
            outlines[cell.name.rsplit("_", 1)[1]] = (activ.width(), activ.height())
    assert "dummy" in outlines and len(outlines) >= 2
    assert len(set(outlines.values())) == 1, outlines


# OUT leaves on the channel between the nMOS and pMOS switch rows
def test_out_pin_lies_between_the_switch_rows(built):
    top = built.top_cell()
    [label] = [shape.text for number in METALS for shape in top.shapes(built.layer(number, LABEL)).each()
               if shape.is_text() and shape.text.string == "OUT"]
    nmos = [entry[3] for entry in units(built) if entry[0] == "nswitch"]
    pmos = [entry[3] for entry in units(built) if entry[0] == "pswitch"]
    assert max(nmos) < label.trans.disp.y * built.dbu < min(pmos)


# One compensation capacitor, at the bottom below every device row
def test_one_capacitor_under_the_device_rows(built):
    capacitors = [instance for instance in built.top_cell().each_inst() if instance.cell.name == "charge_pump_ccomp"]
    assert len(capacitors) == 1
    lowest = min(entry[3] for entry in units(built))
    assert capacitors[0].dcplx_trans.disp.y < lowest


# ==============================================================================
# Folding
# ==============================================================================
# Sources of 300 um by 32 um fold into rows and the cell stays near square
def test_largest_sources_fold_into_a_square_cell(build):
    sizes = dict(read_sizes("charge_pump_large"))
    for group in ("nsrc", "psrc"):
        sizes.update({f"cp_{group}_width": 300, f"cp_{group}_length": 32, f"cp_{group}_fingers": 16})
    layout = build("charge_pump_folded", sizes)
    box = layout.top_cell().dbbox()
    assert 0.8 < box.width() / box.height() < 1.25
    for group in ("nsrc", "psrc"):
        rows = rows_of(layout, group)
        assert len(rows) > 2
        counts = {tuple(sorted(row[1:-1])) for row in rows}
        assert len(counts) == 1
