# ------------------------------------------------------------------------------
# test_sweep_table.py    Sweep table from hand-made reports
# ------------------------------------------------------------------------------
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SWEEP = CASES / "sweep"
PLAN = "sweep_case"


# ==============================================================================
# A project root holding one swept plan
# ==============================================================================
def write_gds(path, width_um, height_um):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("downconverter")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(-width_um / 2, 0, width_um / 2, height_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for config in ("downconverter", "pll"):
        shutil.copy(ROOT / "signoff" / f"{config}.limits.toml", root / "signoff")
        report = root / "build" / "signoff" / f"{config}-{PLAN}" / "report.json"
        report.parent.mkdir(parents=True)
        shutil.copy(SWEEP / f"report_{config}.json", report)
    (root / "tests" / "cases").mkdir(parents=True)
    shutil.copytree(CASES / "plans", root / "tests" / "cases" / "plans")
    (root / "build" / PLAN).mkdir()
    shutil.copy(SWEEP / "sizes.json", root / "build" / PLAN / "sizes.json")
    write_gds(root / "build" / PLAN / "gds" / "downconverter.gds", 142.5, 146.0)
    (root / "build" / "sweep").mkdir()
    return root


def run_table(root, *plans):
    out = root / "sweep.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sweep_table.py"), "--root", str(root),
                             "--commit", "0000000", "--date", "2026-01-01", "--out", str(out), *plans],
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    return result, (out.read_text() if out.is_file() else None)


def table_row(text, plan):
    """Cells of one plan's row of the list table."""
    lines = text.splitlines()
    start = lines.index(f"   * - {plan}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return [plan] + cells


def edit_report(root, config, change):
    path = root / "build" / "signoff" / f"{config}-{PLAN}" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def set_figure(report, row, value):
    report["checks"]["spec"]["figures"][f"spec.{row}"]["value"] = value


def assert_fails(result, text, words):
    assert result.returncode != 0
    assert text is None
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert words in result.stderr


# ==============================================================================
# A plan that sized, built and signed off
# ==============================================================================
def test_row_of_a_signed_off_plan(project):
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert table_row(text, PLAN) == [PLAN, "3.3", "3", "300", "low", "60", "50", "PASS", "OPEN",
                                     "142.5 x 146.0", "142.4 x 145.9", "44.0", "42.1", "-2.31", "61.2",
                                     "2.70", "1.7"]
    assert "Generated file, written by scripts/sweep_table.py on 2026-01-01 at commit 0000000" in text
    assert "miss" not in "\n".join(text.splitlines()[text.splitlines().index(f"   * - {PLAN}"):])


# ==============================================================================
# Misses
# ==============================================================================
@pytest.mark.parametrize("config, row, value, cell", [
    ("downconverter", "irr", 29.96, "30.0 miss"),
    ("downconverter", "irr_mc", 12.0, "12.0 miss"),
    ("downconverter", "cg", -20.5, "-20.50 miss"),
    ("downconverter", "lo_if_iso", 39.0, "39.0 miss"),
    ("pll", "lock_time", 10.2, "10.20 miss"),
    ("pll", "lock_error", 130.0, "130.0 miss"),
])
def test_figure_past_its_limit_is_a_miss(project, config, row, value, cell):
    edit_report(project, config, lambda report: set_figure(report, row, value))
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    cells = table_row(text, PLAN)
    assert cell in cells
    assert sum("miss" in entry for entry in cells) == 1


@pytest.mark.parametrize("width_um, height_um", [(150.0, 174.1), (174.1, 150.0)])
def test_top_cell_past_the_box_is_a_miss(project, width_um, height_um):
    write_gds(project / "build" / PLAN / "gds" / "downconverter.gds", width_um, height_um)
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert table_row(text, PLAN)[9:11] == [f"{width_um:.1f} x {height_um:.1f} miss", "142.4 x 145.9"]


@pytest.mark.parametrize("width_um, height_um", [(213.75, 149.0), (149.0, 213.75)])
def test_estimate_past_the_box_is_a_miss(project, width_um, height_um):
    path = project / "build" / PLAN / "sizes.json"
    sizes = json.loads(path.read_text())
    sizes["downconverter"]["if_routes"].update(width_um=width_um, height_um=height_um, fits_box=False)
    path.write_text(json.dumps(sizes))
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert table_row(text, PLAN)[10] == f"{width_um:.1f} x {height_um:.1f} miss"


def test_partial_run_says_so(project):
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert "partial run of 1 of the" in text


def test_figure_at_its_limit_is_met(project):
    edit_report(project, "downconverter", lambda report: set_figure(report, "irr", 30.0))
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert "30.0" in table_row(text, PLAN)


def test_row_that_signoff_fails_is_a_miss_within_its_limit(project):
    def fail_cg(report):
        next(item for item in report["checks"]["spec"]["items"] if item["name"] == "cg")["status"] = "fail"
    edit_report(project, "downconverter", fail_cg)
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert "-2.31 miss" in table_row(text, PLAN)


def test_row_without_value_is_a_miss(project):
    def lose_irr(report):
        del report["checks"]["spec"]["figures"]["spec.irr"]
        item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "irr")
        item.update(status="fail", text="3 of 3 runs gave no value")
    edit_report(project, "downconverter", lose_irr)
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    assert "no value, miss" in table_row(text, PLAN)
    assert "3 of 3 runs gave no value" in text


# ==============================================================================
# Plans that did not size or build
# ==============================================================================
def test_plan_that_did_not_size(project):
    message = "lagoon: no pump current from 10 to 100 uA serves the loop"
    (project / "build" / "sweep" / "sweep_ref10.size").write_text(message + "\n")
    result, text = run_table(project, "sweep_ref10", PLAN)
    assert result.returncode == 0, result.stderr
    cells = table_row(text, "sweep_ref10")
    assert cells[:9] == ["sweep_ref10", "2.8", "2.5", "300", "low", "10", "250", "does not size", "does not size"]
    assert message in text
    assert table_row(text, PLAN)[7:9] == ["PASS", "OPEN"]


def test_downconverter_that_did_not_build(project):
    (project / "build" / "sweep" / f"{PLAN}.downconverter.build").write_text("magic: block outgrows the box\n")
    shutil.rmtree(project / "build" / "signoff" / f"downconverter-{PLAN}")
    (project / "build" / PLAN / "gds" / "downconverter.gds").unlink()
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr
    cells = table_row(text, PLAN)
    assert cells[7:9] == ["not built", "OPEN"]
    assert cells[15:] == ["2.70", "1.7"]
    assert "magic: block outgrows the box" in text


# ==============================================================================
# Outputs that can't be read
# ==============================================================================
@pytest.mark.parametrize("config", ["downconverter", "pll"])
def test_missing_report_fails(project, config):
    (project / "build" / "signoff" / f"{config}-{PLAN}" / "report.json").unlink()
    result, text = run_table(project, PLAN)
    assert_fails(result, text, f"{config}-{PLAN}/report.json: missing")


def test_missing_sizes_of_a_sized_plan_fails(project):
    (project / "build" / PLAN / "sizes.json").unlink()
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "sizes.json: missing")


def test_missing_top_cell_gds_fails(project):
    (project / "build" / PLAN / "gds" / "downconverter.gds").unlink()
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "downconverter.gds: missing")


def test_last_line_of_another_run_fails(project):
    (project / "build" / "sweep" / f"{PLAN}.pll").write_text("SIGNOFF FAIL pll-sweep_case: spec\n")
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "but the report's verdict is OPEN")


def test_last_line_of_this_run_is_read(project):
    (project / "build" / "sweep" / f"{PLAN}.pll").write_text("SIGNOFF OPEN pll-sweep_case (not signed off)\n")
    result, text = run_table(project, PLAN)
    assert result.returncode == 0, result.stderr


def test_sizes_of_another_plan_fail(project):
    path = project / "build" / PLAN / "sizes.json"
    sizes = json.loads(path.read_text())
    sizes["plan"]["name"] = "sweep_if50"
    path.write_text(json.dumps(sizes))
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "plan.name is 'sweep_if50'")


def test_sizes_without_estimate_fail(project):
    path = project / "build" / PLAN / "sizes.json"
    sizes = json.loads(path.read_text())
    del sizes["downconverter"]["if_routes"]["height_um"]
    path.write_text(json.dumps(sizes))
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "no downconverter.if_routes.height_um")


def test_plan_with_no_sweep_output_fails(project):
    result, text = run_table(project, "sweep_if50")
    assert_fails(result, text, "sweep_if50/sizes.json: missing")


def test_report_of_bad_json_fails(project):
    path = project / "build" / "signoff" / f"pll-{PLAN}" / "report.json"
    path.write_text(path.read_text()[:200])
    result, text = run_table(project, PLAN)
    assert_fails(result, text, "not valid JSON")


def drop_spec(report):
    del report["checks"]["spec"]


def drop_verdict(report):
    del report["verdict"]


def drop_lock_time(report):
    del report["checks"]["spec"]["figures"]["spec.lock_time"]


def drop_lock_time_item(report):
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "lock_time"]


def text_value(report):
    set_figure(report, "lock_error", "1.7")


def other_plan(report):
    report["name"] = "pll-a"


@pytest.mark.parametrize("change, words", [
    (drop_spec, "no checks.spec"),
    (drop_verdict, "no verdict"),
    (drop_lock_time, "no spec.lock_time, and its item passed"),
    (drop_lock_time_item, "no item lock_time"),
    (text_value, "is not a number"),
    (other_plan, "not pll-sweep_case"),
])
def test_garbled_report_fails(project, change, words):
    edit_report(project, "pll", change)
    result, text = run_table(project, PLAN)
    assert_fails(result, text, words)


def test_unparsed_size_mark_still_says_it_did_not_size(project):
    (project / "build" / "sweep" / "sweep_ref10.size").write_text("")
    result, text = run_table(project, "sweep_ref10")
    assert result.returncode == 0, result.stderr
    assert table_row(text, "sweep_ref10")[7] == "does not size"
