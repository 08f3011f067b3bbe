# ------------------------------------------------------------------------------
# sweep_table.py    Sign-off table of the sweep plans
# ------------------------------------------------------------------------------
import argparse
import datetime
import json
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lagoon import plan as frequency_plans
from lagoon.floorplan import BOX_SIDE_UM

CONFIGS = ("downconverter", "pll")
TOP_CELL = "downconverter"

# ==============================================================================
# Figures of the table
# ==============================================================================
# Label, configuration, spec row, unit and format
FIGURES = [
    ("irr",        "downconverter", "irr",        "dB",  "{:.1f}"),
    ("irr of 40",  "downconverter", "irr_mc",     "dB",  "{:.1f}"),
    ("cg",         "downconverter", "cg",         "dB",  "{:.2f}"),
    ("lo_if_iso",  "downconverter", "lo_if_iso",  "dB",  "{:.1f}"),
    ("lock_time",  "pll",           "lock_time",  "us",  "{:.2f}"),
    ("lock_error", "pll",           "lock_error", "ppm", "{:.1f}"),
]


class TableError(Exception):
    """A sweep output that can't be read; the message is one line."""


# ==============================================================================
# Limits
# ==============================================================================
def read_limits(root):
    """Spec rows of each configuration's limits file, by name."""
    limits = {}
    for config in CONFIGS:
        path = root / "signoff" / f"{config}.limits.toml"
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: can't be read ({error.__class__.__name__})") from None
        limits[config] = {row["name"]: row for row in table.get("spec", [])}
    for _, config, row, _, _ in FIGURES:
        if row not in limits[config]:
            raise TableError(f"{root / 'signoff' / f'{config}.limits.toml'}: no spec row {row}")
    return limits


def misses(value, row):
    if "min" in row and value < row["min"]:
        return True
    if "max" in row and value > row["max"]:
        return True
    return False


# ==============================================================================
# Sweep outputs of one plan
# ==============================================================================
def plan_file(root, name):
    for folder in ("plans", "tests/cases/plans"):
        path = root / folder / f"{name}.toml"
        if path.is_file():
            return path
    raise TableError(f"plan {name}: no plans/{name}.toml or tests/cases/plans/{name}.toml")


def read_json(path, what):
    if not path.is_file():
        raise TableError(f"{path}: missing, {what}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not valid JSON ({error.__class__.__name__})") from None


def lookup(table, keys, path):
    """table[keys[0]][keys[1]]...; a missing step is an error naming the path."""
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise TableError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    return value


def number(value, keys, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise TableError(f"{path}: {'.'.join(keys)} is not a number ({value!r})")
    return float(value)


def mark(root, name, suffix):
    """Last line of a sweep mark file, or None where the step did not fail."""
    path = root / "build" / "sweep" / f"{name}.{suffix}"
    if not path.is_file():
        return None
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def plan_summary(root, name, sized):
    """RF, LO, IF, side, reference and N, from sizes.json or else the plan file."""
    if sized:
        path = root / "build" / name / "sizes.json"
        sizes = read_json(path, f"plan {name} sized but has no sizes.json")
        keys = ("rf_hz", "lo_hz", "if_hz", "reference_hz", "division")
        summary = {key: number(lookup(sizes, ("plan", key), path), ("plan", key), path) for key in keys}
        summary["lo_side"] = lookup(sizes, ("plan", "lo_side"), path)
        if summary["lo_side"] not in ("low", "high"):
            raise TableError(f"{path}: plan.lo_side is {summary['lo_side']!r}, not low or high")
        if lookup(sizes, ("plan", "name"), path) != name:
            raise TableError(f"{path}: plan.name is {sizes['plan']['name']!r}, not {name}")
        keys = [("downconverter", "if_routes", key) for key in ("width_um", "height_um")]
        summary["estimate_um"] = tuple(number(lookup(sizes, key, path), key, path) for key in keys)
        return summary
    try:
        frequency_plan = frequency_plans.load(plan_file(root, name))
    except frequency_plans.PlanError as error:
        raise TableError(str(error)) from None
    summary = frequency_plan.summary()
    summary["estimate_um"] = None
    return summary


def drawn_size(root, name):
    """Width and height in um of the built top cell's bounding box."""
    import klayout.db as db
    path = root / "build" / name / "gds" / f"{TOP_CELL}.gds"
    if not path.is_file():
        raise TableError(f"{path}: missing, the downconverter was built")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TableError(f"{path}: can't be read ({str(error).splitlines()[0]})") from None
    cell = layout.cell(TOP_CELL)
    if cell is None:
        raise TableError(f"{path}: no cell {TOP_CELL}")
    box = cell.dbbox()
    if box.empty():
        raise TableError(f"{path}: cell {TOP_CELL} is empty")
    return box.width(), box.height()


def report_figures(root, name, config):
    """Verdict and, for each table figure of one configuration, its value and spec item."""
    path = root / "build" / "signoff" / f"{config}-{name}" / "report.json"
    report = read_json(path, f"signoff run signoff/{config}.toml -D plan={name} wrote no report")
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report")
    verdict = lookup(report, ("verdict",), path)
    if not isinstance(verdict, str) or not verdict:
        raise TableError(f"{path}: verdict is not a word ({verdict!r})")
    if lookup(report, ("name",), path) != f"{config}-{name}":
        raise TableError(f"{path}: name is {report['name']!r}, not {config}-{name}")
    items = lookup(report, ("checks", "spec", "items"), path)
    figures = lookup(report, ("checks", "spec", "figures"), path)
    if not isinstance(items, list) or not isinstance(figures, dict):
        raise TableError(f"{path}: checks.spec holds no list of items and table of figures")
    found = {}
    for _, figure_config, row, _, _ in FIGURES:
        if figure_config == config:
            found[row] = spec_figure(items, figures, row, path)
    return verdict, found


def spec_figure(items, figures, row, path):
    """Signoff's worst value of a spec row, or None where its runs gave none, and its item."""
    # The spec figure is already the worst over corners, samples and conditions,
    # so the table takes it as it stands and picks no worst of its own.
    item = next((item for item in items if isinstance(item, dict) and item.get("name") == row), None)
    if item is None or not isinstance(item.get("status"), str):
        raise TableError(f"{path}: checks.spec.items has no item {row} with a status")
    key = f"spec.{row}"
    if key not in figures:
        if item["status"] == "pass":
            raise TableError(f"{path}: checks.spec.figures has no {key}, and its item passed")
        return None, item
    keys = ("checks", "spec", "figures", key, "value")
    return number(lookup(figures, keys[3:], path), keys, path), item


# ==============================================================================
# One row of the table
# ==============================================================================
def box_cell(width_um, height_um):
    text = f"{width_um:.1f} x {height_um:.1f}"
    return f"{text} miss" if max(width_um, height_um) > BOX_SIDE_UM else text


def plan_row(root, name, limits):
    size_failure = mark(root, name, "size")
    summary = plan_summary(root, name, size_failure is None)
    notes = []
    row = {
        "plan": name,
        "rf":   f"{summary['rf_hz'] / 1e9:g}",
        "lo":   f"{summary['lo_hz'] / 1e9:g}",
        "if":   f"{summary['if_hz'] / 1e6:g}",
        "side": summary["lo_side"],
        "ref":  f"{summary['reference_hz'] / 1e6:g}",
        "n":    f"{int(summary['division'])}",
    }
    blank = {label: "" for label, *_ in FIGURES}
    if size_failure is not None:
        row.update(downconverter="does not size", pll="does not size", drawn="", estimate="", **blank)
        notes.append(f"Plan {name} does not size, and lagoon size says: {size_failure}")
        return row, notes
    row["estimate"] = box_cell(*summary["estimate_um"])
    row["drawn"] = ""
    row.update(blank)
    for config in CONFIGS:
        build_failure = mark(root, name, f"{config}.build")
        if build_failure is not None:
            row[config] = "not built"
            notes.append(f"The {config} files of plan {name} do not build, and the last message is: {build_failure}")
            continue
        verdict, figures = report_figures(root, name, config)
        last_line = mark(root, name, config)
        if last_line is not None and last_line.split()[:2] != ["SIGNOFF", verdict]:
            raise TableError(f"build/sweep/{name}.{config} reads {last_line!r}, but the report's verdict is {verdict}")
        row[config] = verdict
        for label, figure_config, spec_row, _, form in FIGURES:
            if figure_config != config:
                continue
            value, item = figures[spec_row]
            if value is None:
                row[label] = "no value, miss"
                notes.append(f"Row {spec_row} of plan {name} has no value, and signoff says: {item.get('text', '')}")
            elif misses(value, limits[config][spec_row]) or item["status"] != "pass":
                row[label] = f"{form.format(value)} miss"
            else:
                row[label] = form.format(value)
        if config == "downconverter":
            row["drawn"] = box_cell(*drawn_size(root, name))
    return row, notes


# ==============================================================================
# Document
# ==============================================================================
COLUMNS = [("plan", "Plan"), ("rf", "RF (GHz)"), ("lo", "LO (GHz)"), ("if", "IF (MHz)"), ("side", "LO side"),
           ("ref", "Reference (MHz)"), ("n", "N"), ("downconverter", "Downconverter"), ("pll", "PLL"),
           ("drawn", "Top cell drawn (um)"), ("estimate", "Top cell estimate (um)")]


def figure_heading(label, config, spec_row, unit, limits):
    row = limits[config][spec_row]
    bound = f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"
    return f"{label} ({unit}, {bound})"


def list_table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + rows:
        lines.append(f"   * - {cells[0] or '..'}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return lines


def git_commit(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"git rev-parse in {root} failed: {result.stderr.strip().splitlines()[-1:]}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def document(root, names, command, commit, today, limits):
    rows, notes = [], []
    for name in names:
        row, plan_notes = plan_row(root, name, limits)
        rows.append(row)
        notes.extend(plan_notes)
    keys = [key for key, _ in COLUMNS] + [label for label, *_ in FIGURES]
    headings = [heading for _, heading in COLUMNS] + [figure_heading(label, config, spec_row, unit, limits)
                                                       for label, config, spec_row, unit, _ in FIGURES]
    title = "Frequency plan sweep"
    lines = [
        f".. Generated file, written by scripts/sweep_table.py on {today} at commit {commit}.",
        f".. Command: {command}",
        f".. Run make sweep to write it again instead of editing it.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Method",
        "==========",
        "",
        "The sweep sizes, builds and signs off each frequency plan of tests/cases/plans/sweep_*.toml in turn. "
        "``make sweep`` runs every plan, and ``make sweep SWEEP_PLANS=\"NAME ...\"`` runs some of them. "
        "``make sweep-plan PLAN=NAME`` runs one plan alone, so that several plans can run side by side, "
        "and ``make sweep-table`` then writes this page.",
        "",
        "A plan that does not size stops there. "
        "A configuration whose files do not build is not signed off, while the plan's other configuration "
        "still is, and the table says which steps did not run. "
        "Each figure is the worst value of its specification row over the corners, the mismatch samples and "
        "the VCO gains, as the signoff report gives it. "
        "A value past its limit, or of a row that signoff does not pass, carries the word miss. "
        "The drawn size is the bounding box of the built downconverter top cell, and the estimate is the "
        f"tool's own size of the block for its IF routes. "
        f"Either size carries the word miss where a side exceeds the {BOX_SIDE_UM:g} um box.",
        "",
        "2. Results",
        "===========",
        "",
    ]
    swept = sorted(path.stem for path in (root / "tests" / "cases" / "plans").glob("sweep_*.toml"))
    if sorted(names) != swept:
        lines += [f"This page comes from a partial run of {len(names)} of the {len(swept)} sweep plans, "
                  f"and a run of make sweep over every plan replaces it.", ""]
    counted = "the plan" if len(names) == 1 else f"the {len(names)} plans"
    lines += [f"The table below gives the verdicts and worst figures of {counted} of this run.", ""]
    lines += list_table(headings, [[row[key] for key in keys] for row in rows])
    if notes:
        lines += ["", "The notes below give the message of each step that failed.", ""]
        lines += [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign-off table of the sweep plans")
    parser.add_argument("plans", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--commit", help="commit to name instead of the checkout's HEAD")
    parser.add_argument("--date", help="date to name instead of today")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    command = " ".join(shlex.quote(word) for word in ["python3", "scripts/sweep_table.py"] +
                       list(argv if argv is not None else sys.argv[1:]))
    try:
        limits = read_limits(root)
        commit = arguments.commit or git_commit(root)
        today = arguments.date or datetime.date.today().isoformat()
        text = document(root, arguments.plans, command, commit, today, limits)
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
