# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs in own run folders
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy

KIT = "ihp-sg13g2"


class SimulationError(Exception):
    pass


def pdk_root(kit=KIT):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / kit / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise SimulationError(f"no {kit} ngspice set-up under PDK_ROOT={root}")
    return root


def run(deck, outputs, folder=None, timeout=600):
    """Run one deck with one thread and return the named wrdata tables."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    root = pdk_root()
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="lagoon-spice-"))
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    (work / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise SimulationError(f"ngspice failed in {work}:\n{log[-2000:]}")

    tables = {}
    for name in outputs:
        path = work / name
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {name} in {work}")
        table = numpy.loadtxt(path, ndmin=2)
        if table.size == 0 or not numpy.all(numpy.isfinite(table)):
            raise SimulationError(f"{name} in {work} is empty or not finite")
        tables[name] = table
    return tables
