# ------------------------------------------------------------------------------
# test_study.py    Filter R and C study: table, peak and inputs
# ------------------------------------------------------------------------------

import numpy
import pytest

from lagoon import study
from conftest import CASES, ROOT, design_of


@pytest.fixture(scope="module")
def rows():
    return study.table(design_of("a"))


# ==============================================================================
# Table
# ==============================================================================
def test_table_holds_every_offset_and_frequency(rows):
    if_hz = design_of("a").filter.if_hz
    grid = study.frequencies(if_hz)
    assert grid[0] > 0 and grid[-1] == pytest.approx(2 * if_hz) and if_hz in grid
    found = study.curves(rows)
    assert set(found) == {(varied, offset) for varied in study.VARIED for offset in study.OFFSETS_PCT}
    for frequency, irr, gain in found.values():
        assert numpy.array_equal(frequency, grid) and irr.size == gain.size == grid.size


def test_nominal_curve_matches_the_sized_prediction(rows):
    design = design_of("a")
    frequency, irr, _ = study.curves(rows)[("resistors", 0)]
    from lagoon import sizing
    assert irr[list(frequency).index(design.filter.if_hz)] == pytest.approx(
        sizing.rejection_per_corner(design)["tt"], abs=1e-6)


@pytest.mark.parametrize("varied", study.VARIED)
def test_peak_falls_as_r_or_c_rise(rows, varied):
    found = study.curves(rows)
    peaks = [study.peak(*found[(varied, offset)][:2]) for offset in study.OFFSETS_PCT]
    print(varied, [f"{value / 1e6:.1f}" for value in peaks])
    assert all(higher > lower for higher, lower in zip(peaks, peaks[1:]))


def test_written_table_reads_back(rows, tmp_path):
    study.write(tmp_path, design_of("a"), rows)
    assert (tmp_path / "rc_study.png").stat().st_size > 10000
    assert len(study.read(tmp_path / "rc_study.csv")) == len(rows)


# ==============================================================================
# Peak pick, the larger notch in either place
# ==============================================================================
FREQUENCIES = numpy.linspace(100e6, 500e6, 401)


def two_notches(first, second):
    curve = 30.0 - 0.0 * FREQUENCIES
    curve[100] += first
    curve[300] += second
    curve[200] += 5.0
    return curve


@pytest.mark.parametrize("first, second", [(40.0, 20.0), (20.0, 40.0)])
def test_notches_in_both_orders(first, second):
    assert study.notches(FREQUENCIES, two_notches(first, second)) == (FREQUENCIES[100], FREQUENCIES[300])
    assert study.peak(FREQUENCIES, two_notches(first, second)) == pytest.approx(
        numpy.sqrt(FREQUENCIES[100] * FREQUENCIES[300]))


def test_two_deepest_of_three_notches():
    curve = two_notches(40.0, 20.0)
    curve[250] += 30.0
    assert study.notches(FREQUENCIES, curve) == (FREQUENCIES[100], FREQUENCIES[250])


@pytest.mark.parametrize("curve", [numpy.linspace(10, 50, 401), numpy.full(401, numpy.nan), numpy.zeros(0)])
def test_curve_without_a_peak_is_refused(curve):
    with pytest.raises(study.StudyError):
        study.peak(FREQUENCIES[:curve.size], curve)


# ==============================================================================
# Inputs that can't be used
# ==============================================================================
def test_garbled_table_is_refused(rows, tmp_path):
    study.write(tmp_path, design_of("a"), rows)
    path = tmp_path / "rc_study.csv"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace(lines[7].split(",")[3], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(study.StudyError, match="line 8 can't be read"):
        study.read(path)


def test_table_short_of_an_offset_is_refused(rows, tmp_path):
    study.write(tmp_path, design_of("a"), [row for row in rows if row["offset_pct"] != 10])
    with pytest.raises(study.StudyError, match="every element set and offset"):
        study.read(tmp_path / "rc_study.csv")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="no study table"):
        study.read(tmp_path / "absent.csv")


def test_missing_plan_stops_the_study(run_lagoon, tmp_path):
    result = run_lagoon("study", "rc", "--plan", tmp_path / "absent.toml", "--out", tmp_path / "out")
    assert result.returncode == 2
    assert "absent.toml: -: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_plan_stops_the_study(run_lagoon, tmp_path):
    result = run_lagoon("study", "rc", "--plan", CASES / "plans" / "garbled.toml", "--out", tmp_path / "out")
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr


def test_garbled_device_data_stops_the_study(run_lagoon, tmp_path):
    (tmp_path / "data.json").write_text("{ not json")
    result = run_lagoon("study", "rc", "--plan", ROOT / "plans" / "a.toml", "--out", tmp_path / "out",
                        "--data", tmp_path / "data.json")
    assert result.returncode == 1
    assert "can't be read" in result.stderr
    assert not (tmp_path / "out").exists()
