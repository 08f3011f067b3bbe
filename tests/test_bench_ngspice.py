# ------------------------------------------------------------------------------
# test_bench_ngspice.py    Conversion deck on the schematic netlist
# ------------------------------------------------------------------------------
import numpy
import pytest

from lagoon import ngspice
from conftest import build_plan, design_of

pytestmark = pytest.mark.ngspice

TONE_PEAK = 14.142e-3
HEADER = [
    "* conversion bench on the schematic netlist",
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerRES.lib res_typ",
    ".lib cornerCAP.lib cap_typ",
    ".temp 27",
    ".param vdd=1.2",
]


# ==============================================================================
# Conversion run of plan a
# ==============================================================================
@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_run")
    build = build_plan(folder, "a", ["build/a/netlist/downconverter.spice", "build/a/bench/conversion.sp"])
    design = design_of("a")

    deck = HEADER + [f".include {build / 'netlist' / 'downconverter.spice'}",
                     (build / "bench" / "conversion.sp").read_text()]
    tables = ngspice.run("\n".join(deck) + "\n", ["rf.txt", "image.txt"], folder=folder / "run")
    return design.plan, tables


def amplitude(table, column, frequency):
    """Tone amplitude over the saved frame, its closing point left out."""
    time, value = table[:-1, 0], table[:-1, column]
    return 2 * abs(numpy.sum(value * numpy.exp(-2j * numpy.pi * frequency * time))) / len(time)


# ==============================================================================
# Saved frame and source tones
# ==============================================================================
@pytest.mark.parametrize("name", ["rf.txt", "image.txt"])
def test_last_frame_saved_in_pairs(waves, name):
    plan, tables = waves
    table = tables[name]
    frame = 1 / float(plan.frame_hz)
    assert table.shape == (round(frame / 5e-12) + 1, 8)
    for column in (2, 4, 6):
        assert numpy.array_equal(table[:, column], table[:, 0])
    assert table[0, 0] == pytest.approx(2 * frame, rel=1e-9)
    assert table[-1, 0] == pytest.approx(3 * frame, rel=1e-9)


# alterparam only reaches the sources after reset, so the image run must
# carry the image tone alone.
@pytest.mark.parametrize("name, present, absent", [
    ("rf.txt",    "rf_hz",    "image_hz"),
    ("image.txt", "image_hz", "rf_hz"),
])
def test_each_run_carries_its_own_tone(waves, name, present, absent):
    plan, tables = waves
    table = tables[name]
    for column in (5, 7):
        assert amplitude(table, column, float(getattr(plan, present))) == pytest.approx(TONE_PEAK, rel=2e-3)
        assert amplitude(table, column, float(getattr(plan, absent))) < 1e-6 * TONE_PEAK
    differential = table[:, 5] - table[:, 7]
    assert amplitude(numpy.column_stack([table[:, 0], differential]), 1,
                     float(getattr(plan, present))) == pytest.approx(2 * TONE_PEAK, rel=2e-3)
