# ------------------------------------------------------------------------------
# lockplot.py    Divided frequency error of lock runs
# ------------------------------------------------------------------------------
import os
import shutil
import tempfile
from pathlib import Path

from . import lock, measure


def curves(runs, reference_hz):
    """Per-cycle divided frequency error in per cent against time in us, per labelled run folder."""
    result = {}
    for label, folder in runs.items():
        time, divided, *_ = measure.read_lock(Path(folder) / "lock.txt")
        try:
            times, errors = lock.cycle_errors(lock.edges_interpolated(time, divided), reference_hz)
        except lock.LockError as error:
            raise measure.MeasureError(f"{folder}: {error}") from None
        result[label] = (times * 1e6, errors * 100.0)
    return result


def plot(runs, reference_hz, path, title):
    """PNG of the per-cycle error of each run, with the 0.1 % lock limit marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (whole, late) = pyplot.subplots(2, 1, figsize=(9, 6.5))
    for label, (times, errors) in curves(runs, reference_hz).items():
        whole.plot(times, errors, linewidth=0.8, label=label)
        late.plot(times, errors, linewidth=0.8, label=label)
    for axis in (whole, late):
        for limit in (-100 * lock.LOCK_LIMIT, 100 * lock.LOCK_LIMIT):
            axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("Time (us)")
        axis.set_ylabel("Divided frequency error (%)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    whole.set_title(title)
    late.set_ylim(-0.3, 0.3)
    late.set_title("The same, near the 0.1 % limit")
    figure.tight_layout()

    # Written beside the target and moved into place, so a failed run leaves no half file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=path.parent, prefix=".lockplot-"))
    try:
        figure.savefig(scratch / path.name, dpi=100)
        os.chmod(scratch / path.name, 0o644)
        os.replace(scratch / path.name, path)
    finally:
        pyplot.close(figure)
        shutil.rmtree(scratch, ignore_errors=True)
