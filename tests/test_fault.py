# ------------------------------------------------------------------------------
# test_fault.py    Planted filter resistor fault and its prediction
# ------------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
import sys

import pytest

from lagoon import devices
from lagoon import filter as polyfilter
from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "filter_resistor_30.patch"


def sizes(name):
    path = ROOT / "build" / name / "sizes.json"
    assert path.is_file(), f"{path} is missing: build the plan first (make PLAN={name} size)"
    return json.loads(path.read_text())


# ==============================================================================
# The patch, applied to a copy of the tool
# ==============================================================================
@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    copy = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "lagoon", copy / "lagoon", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in "".join(PATCH.read_text().splitlines()[:3]).lower()


@pytest.mark.parametrize("name", ["a", "b"])
def test_patch_raises_only_the_named_resistor(patched, name, tmp_path):
    result = subprocess.run([sys.executable, "-m", "lagoon", "size", str(ROOT / "plans" / f"{name}.toml"),
                             "--out", str(tmp_path)], cwd=patched, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    faulted = json.loads((tmp_path / "sizes.json").read_text())
    clean = sizes(name)
    named = clean["fault"]["resistor"]
    width = clean["polyphase_filter"]["resistor_width_um"]
    passive = devices.load_passive_data()
    for resistor, length in faulted["polyphase_filter"]["resistor_lengths_um"].items():
        before = clean["polyphase_filter"]["resistor_lengths_um"][resistor]
        if resistor != named:
            assert length == before
            continue
        ratio = passive.rppd_resistance(width, length, "tt") / passive.rppd_resistance(width, before, "tt")
        print(f"plan {name}: {resistor} drawn {before} -> {length} um, resistance x {ratio:.4f}")
        assert polyfilter.FAULT_FACTOR <= ratio < polyfilter.FAULT_FACTOR + 0.002


# ==============================================================================
# Signoff's catch against the prediction, at the named corner
# ==============================================================================
@pytest.mark.parametrize("name", ["a", "b"])
def test_fault_caught_at_the_named_corner(name):
    path = ROOT / "build" / "signoff" / f"downconverter-{name}" / "report.json"
    assert path.is_file(), f"{path} is missing: run signoff on downconverter-{name} first"
    items = {item["name"]: item for item in json.loads(path.read_text())["checks"]["faults"]["items"]}
    item = items["filter_resistor_30"]
    match = re.match(r"caught by spec:irr: (\S+) dB \(at least 30\) at (\w+)", item["text"])
    assert item["status"] == "pass" and match, item
    measured, corner = float(match[1]), match[2]
    fault = sizes(name)["fault"]
    print(f"plan {name}: {fault['resistor']} predicted {fault['irr_db_at_corner']:.2f} dB at {fault['corner']}, "
          f"signoff {measured:.2f} dB at {corner}")
    assert corner == fault["corner"]
    assert measured == pytest.approx(fault["irr_db_at_corner"], abs=2.0)
