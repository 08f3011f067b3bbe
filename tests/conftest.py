# ------------------------------------------------------------------------------
# conftest.py    Shared paths for the tests
# ------------------------------------------------------------------------------
import functools
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def run_generator(cell, sizes, gds, folder):
    """One run of a Magic layout generator, as the Makefile's layout rule starts it."""
    environment = dict(os.environ, SIZES=str(sizes), GDS_OUT=str(gds))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(ROOT / "layout" / f"{cell}.tcl")],
                          cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300)


def read_sizes_file(path):
    """Names and values of a hand-written sizes.tcl of set lines."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set":
            sizes[words[1]] = words[2]
    return sizes


def generate(cell, folder, sizes):
    """One generator run on the given sizes: the finished process and the GDS it was to write."""
    gds = folder / f"{cell}.gds"
    return run_generator(cell, write_sizes(folder, sizes), gds, folder), gds


def built_layout(cell, folder, sizes):
    """The cell's layout as the Makefile builds it, generator and GDS fix, read back with KLayout."""
    import klayout.db as db
    result, raw = generate(cell, folder, sizes)
    assert result.returncode == 0, result.stderr
    fixed = folder / "fixed.gds"
    step = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), str(ROOT / "layout" / "fix_gds.py"),
                           str(raw), str(fixed)], capture_output=True, text=True)
    assert step.returncode == 0, step.stderr
    layout = db.Layout()
    layout.read(str(fixed))
    return layout


def run_post(bench, folder, sizes):
    """The bench's post step as signoff starts it, in a bare environment."""
    return subprocess.run([sys.executable, "-m", "lagoon.measure", bench, "--sizes", str(sizes)],
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


def write_data(folder, raw):
    """A device data file holding raw, for tests of a damaged file."""
    path = folder / "data.json"
    path.write_text(json.dumps(raw))
    return path


def committed_data():
    """A fresh copy of the committed device data, to damage."""
    from lagoon import devices
    return json.loads(devices.DATA.read_text())


def write_sizes(folder, sizes):
    """A sizes.tcl of the given names and values, for a generator run."""
    sizes_file = folder / "sizes.tcl"
    sizes_file.write_text("".join(f"set {name} {value}\n" for name, value in sizes.items()))
    return sizes_file


@pytest.fixture
def run_lagoon(tmp_path):
    def run(*arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        return subprocess.run([sys.executable, "-m", "lagoon", *map(str, arguments)],
                              cwd=tmp_path, env=environment, capture_output=True, text=True)
    return run


@pytest.fixture(scope="session")
def data():
    from lagoon import devices
    return devices.load_switch_data()


@pytest.fixture(scope="session")
def passive():
    from lagoon import devices
    return devices.load_passive_data()


def build_plan(folder, name, targets):
    """Sizes of a shipped plan and the named make targets, built in a folder of their own."""
    from lagoon import devices, output
    for source in ("xschem", "layout"):
        (folder / source).symlink_to(ROOT / source)
    build = folder / "build" / name
    design = design_of(name)
    output.write(build, output.describe(design.plan, design, devices.load_switch_data(),
                                        devices.load_passive_data()))
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), f"PLAN={name}", "-o", f"build/{name}/sizes.tcl",
                             *targets], cwd=folder, env=dict(os.environ, HOME=str(folder / "home")),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return build


@functools.lru_cache(maxsize=None)
def design_of(name):
    """Sized design of a shipped plan or else of a test case plan, shared by every test of the session."""
    from lagoon import devices, plan, sizing
    path = ROOT / "plans" / f"{name}.toml"
    if not path.is_file():
        path = CASES / "plans" / f"{name}.toml"
    return sizing.size(devices.load_switch_data(), devices.load_passive_data(), plan.load(path))
