# ------------------------------------------------------------------------------
# test_current_match.py    Current match post step on known sweeps
# ------------------------------------------------------------------------------
import json

import numpy
import pytest

from lagoon import measure
import conftest


SIZED  = 10e-6
POINTS = 101
VDD    = 1.2


def fractions():
    return numpy.linspace(0.25, 0.75, POINTS)


def write_dump(folder, name, grid, offset):
    """A DUMP file as wrdata writes it: the swept OUT over vdd, V(DUMP), again, V(OUT)."""
    out = VDD * grid
    numpy.savetxt(folder / name, numpy.column_stack([grid, out + numpy.broadcast_to(offset, grid.shape), grid, out]))


def write(folder, up, down, grid=None, up_offset=0.0, down_offset=0.0):
    """up.txt and down.txt as wrdata writes them: the swept OUT over vdd, then i(vmeas); the DUMP files beside."""
    grid = fractions() if grid is None else grid
    for name, current in (("up.txt", -numpy.broadcast_to(up, grid.shape)),
                          ("down.txt", numpy.broadcast_to(down, grid.shape))):
        numpy.savetxt(folder / name, numpy.column_stack([grid, current]))
    write_dump(folder, "dump_up.txt", grid, up_offset)
    write_dump(folder, "dump_down.txt", grid, down_offset)
    sizes = folder / "sizes.json"
    sizes.write_text(json.dumps({"charge_pump": {"current_a": SIZED}}))
    return sizes


def figures(folder, up, down, grid=None, **offsets):
    sizes = write(folder, up, down, grid, **offsets)
    return measure.current_match(folder, sizes)


# ==============================================================================
# Figures at one point, against hand calculations
# ==============================================================================
def test_equal_currents(tmp_path):
    result = figures(tmp_path, SIZED, SIZED)
    assert result["mismatch_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["icp_error_pct"] == pytest.approx(0.0, abs=1e-12)


def test_mismatch_just_past_three_percent(tmp_path):
    # 100 |10.3015 - 10| / 10.15075 = 2.97 %, and 10.3065 gives 3.019 %
    assert figures(tmp_path, 10.3015e-6, 10e-6)["mismatch_pct"] == pytest.approx(2.9701, abs=1e-3)
    assert figures(tmp_path, 10.3065e-6, 10e-6)["mismatch_pct"] == pytest.approx(3.0186, abs=1e-3)


def test_icp_error_just_past_ten_percent(tmp_path):
    assert figures(tmp_path, 11.0e-6, 10.999e-6)["icp_error_pct"] == pytest.approx(9.995, abs=1e-6)
    assert figures(tmp_path, 11.002e-6, 11.0e-6)["icp_error_pct"] == pytest.approx(10.01, abs=1e-6)


def test_icp_error_below_the_sized_current(tmp_path):
    assert figures(tmp_path, 8.9e-6, 9.1e-6)["icp_error_pct"] == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("up, down", [(10.2e-6, 10.0e-6), (10.0e-6, 10.2e-6)])
def test_unequal_currents_in_both_orders(tmp_path, up, down):
    assert figures(tmp_path, up, down)["mismatch_pct"] == pytest.approx(100 * 0.2 / 10.1, rel=1e-9)


# ==============================================================================
# Worst point of the window
# ==============================================================================
@pytest.mark.parametrize("low_edge", [True, False])
def test_worst_point_in_either_half(tmp_path, low_edge):
    grid = fractions()
    droop = numpy.where(grid < 0.5, 0.04, 0.01) if low_edge else numpy.where(grid < 0.5, 0.01, 0.04)
    down = SIZED * (1.0 - droop * numpy.abs(grid - 0.5) / 0.25)
    result = figures(tmp_path, SIZED, down, grid)
    assert result["mismatch_pct"] == pytest.approx(100 * 0.04 / 0.98, rel=1e-9)


def test_points_outside_the_window_are_left_out(tmp_path):
    grid = numpy.linspace(0.2, 0.8, 121)
    down = numpy.where((grid < 0.25 - 1e-9) | (grid > 0.75 + 1e-9), 5e-6, SIZED)
    assert figures(tmp_path, SIZED, down, grid)["mismatch_pct"] == pytest.approx(0.0, abs=1e-12)


# ==============================================================================
# DUMP against OUT
# ==============================================================================
def test_dump_on_out(tmp_path):
    assert figures(tmp_path, SIZED, SIZED)["dump_offset_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("volts, expected", [(9.99e-3, 9.99), (10.01e-3, 10.01), (-10.01e-3, 10.01)])
def test_dump_offset_either_side_of_ten_mv(tmp_path, volts, expected):
    assert figures(tmp_path, SIZED, SIZED, up_offset=volts)["dump_offset_mv"] == pytest.approx(expected, abs=1e-6)


# The worst of both states, whichever holds it, and whichever sign
@pytest.mark.parametrize("up_offset, down_offset", [(4e-3, -7e-3), (-7e-3, 4e-3), (7e-3, 4e-3), (4e-3, 7e-3)])
def test_dump_offset_worst_of_both_states(tmp_path, up_offset, down_offset):
    result = figures(tmp_path, SIZED, SIZED, up_offset=up_offset, down_offset=down_offset)
    assert result["dump_offset_mv"] == pytest.approx(7.0, abs=1e-9)


# A known offset at one window edge in one state, the other edges at 1 mV
@pytest.mark.parametrize("state", ["up_offset", "down_offset"])
@pytest.mark.parametrize("edge", [0.25, 0.75])
def test_dump_offset_at_each_edge(tmp_path, state, edge):
    grid = fractions()
    offset = numpy.where(numpy.abs(grid - edge) < 1e-9, -8e-3, 1e-3)
    assert figures(tmp_path, SIZED, SIZED, **{state: offset})["dump_offset_mv"] == pytest.approx(8.0, abs=1e-9)


def test_dump_outside_the_window_is_left_out(tmp_path):
    grid = numpy.linspace(0.2, 0.8, 121)
    offset = numpy.where((grid < 0.25 - 1e-9) | (grid > 0.75 + 1e-9), 0.2, 2e-3)
    result = figures(tmp_path, SIZED, SIZED, grid, up_offset=offset, down_offset=offset)
    assert result["dump_offset_mv"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("name", ["dump_up.txt", "dump_down.txt"])
def test_missing_dump_file(tmp_path, name):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="no such dump file"):
        measure.current_match(tmp_path, sizes)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0.25 0.3 0.25 abc\n", "can't be read"),
    ("0.25 0.3\n0.5 0.6\n", "4 expected"),
    ("0.25 nan 0.25 0.3\n0.5 0.6 0.5 0.6\n0.75 0.9 0.75 0.9\n", "not finite"),
    ("0.25 0.3 0.25 0.3\n0.5 0.6 0.5 0.6\n0.75 0.9 0.75 0.9\n", "not on the grid"),
])
def test_garbled_dump_file(tmp_path, text, message):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / "dump_down.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.current_match(tmp_path, sizes)


def test_dump_file_on_another_grid(tmp_path):
    sizes = write(tmp_path, SIZED, SIZED)
    write_dump(tmp_path, "dump_up.txt", numpy.linspace(0.25, 0.75, POINTS) + 0.001, 0.0)
    with pytest.raises(measure.MeasureError, match="not on the grid"):
        measure.current_match(tmp_path, sizes)


# ==============================================================================
# Sweeps that can't be read
# ==============================================================================
def test_missing_sweep(tmp_path):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / "down.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such sweep file"):
        measure.current_match(tmp_path, sizes)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0.25 1e-5\n0.5 abc\n", "can't be read"),
    ("0.25 0.25 0.25 1e-5\n0.5 0.5 0.5 1e-5\n0.75 0.75 0.75 1e-5\n", "2 expected"),
    ("0.25 1e-5\n0.75 1e-5\n", "at least 3"),
    ("0.25 nan\n0.5 1e-5\n0.75 1e-5\n", "not finite"),
    ("0.5 1e-5\n0.25 1e-5\n0.75 1e-5\n", "does not rise"),
    ("0.3 1e-5\n0.5 1e-5\n0.75 1e-5\n", "not the window"),
])
def test_garbled_sweep(tmp_path, text, message):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / "up.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.current_match(tmp_path, sizes)


def test_sweeps_on_different_grids(tmp_path):
    sizes = write(tmp_path, SIZED, SIZED)
    grid = numpy.linspace(0.25, 0.75, 51)
    numpy.savetxt(tmp_path / "down.txt", numpy.column_stack([grid, numpy.full(51, SIZED)]))
    with pytest.raises(measure.MeasureError, match="one grid"):
        measure.current_match(tmp_path, sizes)


def test_no_point_at_half_supply(tmp_path):
    grid = numpy.linspace(0.25, 0.75, 100)
    with pytest.raises(measure.MeasureError, match="vdd/2"):
        figures(tmp_path, SIZED, SIZED, grid)


@pytest.mark.parametrize("up, down, message", [
    (-SIZED, SIZED, "UP sweep does not source"),
    (SIZED, -SIZED, "DN sweep does not sink"),
])
def test_swapped_sense(tmp_path, up, down, message):
    with pytest.raises(measure.MeasureError, match=message):
        figures(tmp_path, up, down)


@pytest.mark.parametrize("text", [None, "{}", '{"charge_pump": {"current_a": 0}}', "not json"])
def test_sizes_without_a_pump_current(tmp_path, text):
    write(tmp_path, SIZED, SIZED)
    sizes = tmp_path / "sizes.json"
    if text is None:
        sizes.unlink()
    else:
        sizes.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.current_match(tmp_path, sizes)


# ==============================================================================
# Command line as the post step runs it
# ==============================================================================
def run_post(folder, sizes):
    return conftest.run_post("current_match", folder, sizes)


def test_post_step_prints_every_figure(tmp_path):
    sizes = write(tmp_path, 10.2e-6, 10.0e-6, down_offset=-3e-3)
    result = run_post(tmp_path, sizes)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["mismatch_pct = 1.9802", "icp_error_pct = 1.0000", "dump_offset_mv = 3.0000"]


def test_post_step_fails_on_a_garbled_dump_file(tmp_path):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / "dump_up.txt").write_text("garbled\n")
    result = run_post(tmp_path, sizes)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "measure:" in result.stderr


def test_post_step_fails_on_a_garbled_sweep(tmp_path):
    sizes = write(tmp_path, SIZED, SIZED)
    (tmp_path / "up.txt").write_text("garbled\n")
    result = run_post(tmp_path, sizes)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "measure:" in result.stderr
