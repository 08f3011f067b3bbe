# ------------------------------------------------------------------------------
# study.py    Image rejection against filter R and C offsets
# ------------------------------------------------------------------------------
import csv
import os
import shutil
import tempfile
from pathlib import Path

import numpy

from . import polyphase
from . import filter as polyfilter

OFFSETS_PCT = (-20, -10, 0, 10, 20)
VARIED      = ("resistors", "capacitors")
SPAN_STEPS  = 200
COLUMNS     = ("varied", "offset_pct", "frequency_hz", "irr_db", "filter_gain_db")


class StudyError(Exception):
    pass


def frequencies(if_hz, steps=SPAN_STEPS):
    """Over the IF and one IF either side, the IF itself on the grid, zero left out."""
    return if_hz * numpy.arange(1, 2 * steps + 1) / steps


def offset_values(design, varied, offset_pct):
    scale = numpy.full(8, 1.0 + offset_pct / 100.0)
    if varied == "resistors":
        return polyfilter.element_values(design.filter, "tt", resistor_scale=scale)
    if varied == "capacitors":
        return polyfilter.element_values(design.filter, "tt", capacitor_scale=scale)
    raise StudyError(f"unknown element set {varied!r}")


def table(design):
    """Rows of the study at tt: every element set, offset and frequency."""
    rows = []
    for varied in VARIED:
        for offset in OFFSETS_PCT:
            values = offset_values(design, varied, offset)
            for frequency in frequencies(design.filter.if_hz):
                rows.append({
                    "varied":         varied,
                    "offset_pct":     offset,
                    "frequency_hz":   float(frequency),
                    "irr_db":         float(polyphase.image_rejection_db(values, frequency)),
                    "filter_gain_db": float(polyphase.gain_db(values, frequency)),
                })
    return rows


def notches(frequency_hz, irr_db):
    """Frequencies of the two deepest image notches (local maxima of the rejection), lower first."""
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    irr_db = numpy.asarray(irr_db, dtype=float)
    if irr_db.size < 3 or irr_db.size != frequency_hz.size or not numpy.all(numpy.isfinite(irr_db)):
        raise StudyError("no finite image rejection curve to find a peak in")
    inner = numpy.flatnonzero((irr_db[1:-1] > irr_db[:-2]) & (irr_db[1:-1] >= irr_db[2:])) + 1
    if inner.size == 0:
        raise StudyError("the image rejection curve has no peak inside its span")
    deepest = inner[numpy.argsort(irr_db[inner])[::-1][:2]]
    return tuple(sorted(float(frequency_hz[index]) for index in deepest))


def peak(frequency_hz, irr_db):
    """Centre of the rejection band: the geometric mean of its two deepest notches."""
    found = notches(frequency_hz, irr_db)
    return float(numpy.sqrt(found[0] * found[-1]))


def curves(rows):
    """{(varied, offset): (frequencies, irr_db, gain_db)} from study rows."""
    found = {}
    for row in rows:
        key = (row["varied"], int(row["offset_pct"]))
        found.setdefault(key, ([], [], []))
        for index, name in enumerate(("frequency_hz", "irr_db", "filter_gain_db")):
            found[key][index].append(float(row[name]))
    return {key: tuple(numpy.array(values) for values in value) for key, value in found.items()}


def read(path):
    """Study rows from a CSV file, refusing one with a missing or garbled row."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no study table")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise StudyError(f"{path}: columns {reader.fieldnames} are not {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                parsed = {"varied": row["varied"], "offset_pct": int(row["offset_pct"]),
                          **{name: float(row[name]) for name in COLUMNS[2:]}}
            except (TypeError, ValueError) as error:
                raise StudyError(f"{path}: line {number} can't be read ({error})") from None
            if parsed["varied"] not in VARIED or not all(numpy.isfinite([parsed[name] for name in COLUMNS[2:]])):
                raise StudyError(f"{path}: line {number} holds an unknown set or a value that is not finite")
            rows.append(parsed)
    expected = {(varied, offset) for varied in VARIED for offset in OFFSETS_PCT}
    if set(curves(rows)) != expected:
        raise StudyError(f"{path}: the table does not hold every element set and offset")
    return rows


# ==============================================================================
# Output
# ==============================================================================
def plot(rows, if_hz, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.2), sharey=True)
    for axis, varied in zip(axes, VARIED):
        for (name, offset), (frequency, irr, _) in sorted(curves(rows).items()):
            if name == varied:
                axis.plot(frequency / 1e6, irr, label=f"{offset:+d} %")
        axis.axvline(if_hz / 1e6, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"All {varied} offset")
        axis.set_xlabel("IF frequency (MHz)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("Image rejection (dB)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def write(out, design, rows):
    """CSV and PNG, written to a scratch folder and moved into place together."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=out, prefix=".study-"))
    try:
        with (scratch / "rc_study.csv").open("w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({**row, "irr_db": f"{row['irr_db']:.4f}",
                                 "filter_gain_db": f"{row['filter_gain_db']:.4f}"})
        plot(rows, design.filter.if_hz, scratch / "rc_study.png",
             f"Plan {design.plan.name}: image rejection at tt, IF {design.filter.if_hz / 1e6:g} MHz")
        for name in ("rc_study.csv", "rc_study.png"):
            os.chmod(scratch / name, 0o644)
            os.replace(scratch / name, out / name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
