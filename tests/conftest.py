# ------------------------------------------------------------------------------
# conftest.py    Shared paths for the tests
# ------------------------------------------------------------------------------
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
