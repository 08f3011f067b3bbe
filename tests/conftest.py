# ------------------------------------------------------------------------------
# conftest.py    Shared paths for the tests
# ------------------------------------------------------------------------------
import functools
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_lagoon(tmp_path):
    def run(*arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        return subprocess.run([sys.executable, "-m", "lagoon", *map(str, arguments)],
                              cwd=tmp_path, env=environment, capture_output=True, text=True)
    return run


@functools.lru_cache(maxsize=None)
def design_of(name):
    """Sized design of a shipped plan, shared by every test of the session."""
    from lagoon import devices, plan, sizing
    return sizing.size(devices.load_switch_data(), devices.load_passive_data(),
                       plan.load(ROOT / "plans" / f"{name}.toml"))
