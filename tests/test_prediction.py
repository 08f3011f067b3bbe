# ------------------------------------------------------------------------------
# test_prediction.py    Tool predictions against signoff's own runs
# ------------------------------------------------------------------------------
import json
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

pytestmark = pytest.mark.ngspice


def predicted(name):
    path = ROOT / "build" / name / "sizes.json"
    assert path.is_file(), f"{path} is missing: build the plan first (make PLAN={name} size netlist)"
    return json.loads(path.read_text())["predicted"]


def simulated(name):
    """cg_db and irr_db of the conversion bench on the schematic at tt, from signoff sim."""
    result = subprocess.run(["signoff", "sim", "signoff/downconverter.toml", "conversion", "--corner", "tt",
                             "--schematic", "--samples", "0", "-j", "1", "-D", f"plan={name}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    match = re.search(r"(?m)^conversion tt: cg_db=(\S+), irr_db=(\S+)$", result.stdout)
    assert result.returncode == 0 and match, result.stdout[-3000:] + result.stderr[-3000:]
    return float(match[1]), float(match[2])


# ==============================================================================
# Image rejection and conversion gain at tt, schematic
# ==============================================================================
@pytest.mark.parametrize("name", ["a", "b"])
def test_predictions_against_the_conversion_bench(name):
    tool = predicted(name)
    cg, irr = simulated(name)
    print(f"plan {name} tt: irr predicted {tool['irr_db']['tt']:.2f} dB, simulated {irr:.2f} dB; "
          f"cg predicted {tool['cg_db']['tt']:.2f} dB, simulated {cg:.2f} dB")
    assert irr == pytest.approx(tool["irr_db"]["tt"], abs=2.0)
    assert cg == pytest.approx(tool["cg_db"]["tt"], abs=1.5)


# ==============================================================================
# Worst of 40 mismatch samples, extracted, against the tool's own worst of 40
# ==============================================================================
@pytest.mark.parametrize("name", ["a", "b"])
def test_worst_of_forty_takes_signoff_sample_count(name):
    # The width is sized on the 2.5th percentile of 400 draws, and only the worst
    # of the first 40 is set beside signoff's irr_mc row
    limits = tomllib.loads((ROOT / "signoff" / "downconverter.limits.toml").read_text())
    samples = {row["name"]: row.get("samples") for row in limits["spec"]}
    tool = predicted(name)
    assert tool["mismatch_samples"] == samples["irr_mc"] == 40
    assert tool["sizing_draws"] == 400
    assert tool["irr_mismatch_p2_5_db"] >= tool["sizing_target_db"]


@pytest.mark.xfail(reason="listed miss miss:sizing:irr_mc_prediction in signoff/pending", strict=True)
@pytest.mark.parametrize("name", ["a", "b"])
def test_worst_of_forty_against_signoff(name):
    path = ROOT / "build" / "signoff" / f"downconverter-{name}" / "report.json"
    assert path.is_file(), f"{path} is missing: run signoff on downconverter-{name} first"
    figures = json.loads(path.read_text())["checks"]["spec"]["figures"]
    measured = figures["spec.irr_mc"]["value"]
    tool = predicted(name)["irr_mismatch_worst_db"]
    print(f"plan {name}: worst of 40 predicted {tool:.2f} dB, signoff {measured:.2f} dB")
    assert measured == pytest.approx(tool, abs=1.0)


# ==============================================================================
# Extracted image rejection at tt against the prediction
# ==============================================================================
def extracted_at(name, row, where):
    """A row's value at one corner or sample from signoff's values table of the plan."""
    path = ROOT / "build" / "signoff" / f"downconverter-{name}" / "spec" / "values.csv"
    assert path.is_file(), f"{path} is missing: run signoff on downconverter-{name} first"
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if fields[:2] == [row, where]:
            return float(fields[2])
    raise AssertionError(f"{path} has no {row} at {where}")


@pytest.mark.xfail(reason="listed miss miss:sizing:irr_tt_prediction in signoff/pending", strict=True)
@pytest.mark.parametrize("name", ["a", "b"])
def test_extracted_tt_against_prediction(name):
    measured = extracted_at(name, "irr", "tt")
    tool = predicted(name)["irr_db"]["tt"]
    print(f"plan {name}: irr at tt predicted {tool:.2f} dB, extracted {measured:.2f} dB")
    assert measured == pytest.approx(tool, abs=1.0)


def test_tt_prediction_miss_is_listed():
    assert "miss:sizing:irr_tt_prediction" in (ROOT / "signoff" / "pending").read_text().split()


def test_mismatch_prediction_miss_is_listed():
    assert "miss:sizing:irr_mc_prediction" in (ROOT / "signoff" / "pending").read_text().split()
