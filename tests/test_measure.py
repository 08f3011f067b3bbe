# ------------------------------------------------------------------------------
# test_measure.py    Bench Fourier figures on synthetic waveforms
# ------------------------------------------------------------------------------
import json
import math
import subprocess
import sys

import numpy
import pytest

from lagoon import measure
from conftest import ROOT

PLAN   = {"rf": 2.8e9, "lo": 2.5e9, "if": 0.3e9, "image": 2.2e9, "frame": 0.1e9}
POINTS = 2000
SOURCE = 0.014142


def wave(time, *tones):
    """Sum of cosines given as (amplitude, frequency, phase in degrees)."""
    return sum(amplitude * numpy.cos(2 * math.pi * frequency * time + math.radians(phase))
               for amplitude, frequency, phase in tones)


def write(path, *vectors, points=POINTS, span=None):
    span = span or 1.0 / PLAN["frame"]
    time = 20e-9 + numpy.linspace(0.0, span, points + 1)
    columns = []
    for vector in vectors:
        columns += [time, vector(time)]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def tone_files(folder, wanted_if, image_if, image_source=SOURCE, interferer=0.0):
    """rf.txt and image.txt: differential IF of the given amplitudes, strong unwanted tones beside them."""
    def run(name, tone, level, source):
        write(folder / name,
              lambda t: wave(t, (level / 2, PLAN["if"], 30), (interferer, PLAN["lo"], 0), (interferer, 5.3e9, 0)),
              lambda t: -wave(t, (level / 2, PLAN["if"], 30), (-interferer, PLAN["lo"], 0)),
              lambda t: wave(t, (source, tone, 0)),
              lambda t: -wave(t, (source, tone, 0)))
    run("rf.txt", PLAN["rf"], wanted_if, SOURCE)
    run("image.txt", PLAN["image"], image_if, image_source)


# ==============================================================================
# Conversion gain and image rejection against hand calculations
# ==============================================================================
def test_conversion_gain_over_available_voltage(tmp_path):
    # Open-circuit differential 28.284 mV, available 14.142 mV; 10 mV of IF is -3.01 dB
    tone_files(tmp_path, 0.010, 0.0001)
    figures = measure.conversion(tmp_path, PLAN)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.010 / 0.014142), abs=1e-3)
    assert figures["irr_db"] == pytest.approx(40.0, abs=1e-3)


def test_image_rejection_is_per_unit_of_source(tmp_path):
    tone_files(tmp_path, 0.010, 0.0002, image_source=2 * SOURCE)
    assert measure.conversion(tmp_path, PLAN)["irr_db"] == pytest.approx(40.0, abs=1e-3)


def test_floor_beside_strong_unwanted_tones(tmp_path):
    tone_files(tmp_path, 0.010, 1e-9, interferer=0.5)
    assert measure.conversion(tmp_path, PLAN)["irr_db"] == pytest.approx(140.0, abs=0.01)


def test_image_run_with_the_rf_tone_is_refused(tmp_path):
    tone_files(tmp_path, 0.010, 0.0001)
    write(tmp_path / "image.txt", lambda t: wave(t, (1e-4, PLAN["if"], 0)), lambda t: 0 * t,
          lambda t: wave(t, (SOURCE, PLAN["image"], 0), (SOURCE / 10, PLAN["rf"], 0)), lambda t: 0 * t)
    with pytest.raises(measure.MeasureError, match="not alone"):
        measure.conversion(tmp_path, PLAN)


# ==============================================================================
# Leakage picks the larger IF pin, in both orders
# ==============================================================================
@pytest.mark.parametrize("ifp, ifn", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_leakage_takes_the_larger_pin(tmp_path, ifp, ifn):
    write(tmp_path / "leakage.txt",
          lambda t: wave(t, (ifp, PLAN["lo"], 10), (0.01, 2 * PLAN["lo"], 0)),
          lambda t: wave(t, (ifn, PLAN["lo"], 70)),
          lambda t: wave(t, (0.3, PLAN["lo"], 0)))
    assert measure.leakage(tmp_path, PLAN)["lo_if_iso_db"] == pytest.approx(20 * math.log10(0.3 / 3e-4), abs=1e-6)


def test_leakage_of_exactly_nothing_is_refused(tmp_path):
    write(tmp_path / "leakage.txt", lambda t: 0 * t, lambda t: 0 * t, lambda t: wave(t, (0.3, PLAN["lo"], 0)))
    with pytest.raises(measure.MeasureError, match="no decibel figure"):
        measure.leakage(tmp_path, PLAN)


# ==============================================================================
# Inputs that can't be read
# ==============================================================================
def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.leakage(tmp_path, PLAN)


def test_garbled_line(tmp_path):
    path = write(tmp_path / "leakage.txt", *[lambda t: wave(t, (0.1, PLAN["lo"], 0))] * 3)
    lines = path.read_text().splitlines()
    lines[40] = "1e-9 0.3 1e-9 garbled 1e-9 0.2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="can't be read"):
        measure.leakage(tmp_path, PLAN)


def test_value_that_is_not_finite(tmp_path):
    path = write(tmp_path / "leakage.txt", *[lambda t: wave(t, (0.1, PLAN["lo"], 0))] * 3)
    lines = path.read_text().splitlines()
    parts = lines[40].split()
    parts[3] = "nan"
    lines[40] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.leakage(tmp_path, PLAN)


def test_wrong_column_count(tmp_path):
    write(tmp_path / "leakage.txt", *[lambda t: wave(t, (0.1, PLAN["lo"], 0))] * 2)
    with pytest.raises(measure.MeasureError, match="4 columns, 6 expected"):
        measure.leakage(tmp_path, PLAN)


def test_span_short_of_a_frame(tmp_path):
    write(tmp_path / "leakage.txt", *[lambda t: wave(t, (0.1, PLAN["lo"], 0))] * 3, span=0.99e-8)
    with pytest.raises(measure.MeasureError, match="not one frame"):
        measure.leakage(tmp_path, PLAN)


def test_empty_file(tmp_path):
    (tmp_path / "leakage.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.leakage(tmp_path, PLAN)


def test_frequency_off_the_frame():
    time = numpy.linspace(0, 1e-8, POINTS, endpoint=False)
    with pytest.raises(measure.MeasureError, match="not a whole multiple"):
        measure.amplitude(time, numpy.zeros(POINTS), 2.85e9, PLAN["frame"])


def test_garbled_sizes_file(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"plan": {"rf_hz": 1.0}}))
    with pytest.raises(measure.MeasureError, match="can't read the plan's frequencies"):
        measure.frequencies(tmp_path / "sizes.json")


# ==============================================================================
# Command line as signoff's post step calls it
# ==============================================================================
def sizes_file(folder):
    plan = {f"{name}_hz": value for name, value in PLAN.items()}
    (folder / "sizes.json").write_text(json.dumps({"plan": plan}))
    return folder / "sizes.json"


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lagoon.measure", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    tone_files(tmp_path, 0.010, 0.0001)
    result = command("conversion", "--sizes", sizes_file(tmp_path), "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["cg_db = -3.0102", "irr_db = 40.0000"]


def test_command_fails_on_a_missing_run(tmp_path):
    result = command("conversion", "--sizes", sizes_file(tmp_path), "--dir", tmp_path)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
    assert "=" not in result.stdout
