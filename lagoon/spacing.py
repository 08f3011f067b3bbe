# ------------------------------------------------------------------------------
# spacing.py    Metal space beside wide lines
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from lagoon.drawn import DRAWING, DrawnError, read_layout, top_cell


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name:     str
    layer:    str
    number:   int
    wider_um: float
    space_um: float
    run_um:   float


# SG13G2 layout rules M1.e, M1.f, Mn.e and Mn.f: the least space beside a
# line wider than wider_um where the two run side by side over more than run_um
RULES = (
    Rule("M1.e", "Metal1",  8,  0.30, 0.22,  1.0),
    Rule("M1.f", "Metal1",  8, 10.00, 0.60, 10.0),
    Rule("M2.e", "Metal2", 10,  0.39, 0.24,  1.0),
    Rule("M2.f", "Metal2", 10, 10.00, 0.60, 10.0),
    Rule("M3.e", "Metal3", 30,  0.39, 0.24,  1.0),
    Rule("M3.f", "Metal3", 30, 10.00, 0.60, 10.0),
    Rule("M4.e", "Metal4", 50,  0.39, 0.24,  1.0),
    Rule("M4.f", "Metal4", 50, 10.00, 0.60, 10.0),
    Rule("M5.e", "Metal5", 67,  0.39, 0.24,  1.0),
    Rule("M5.f", "Metal5", 67, 10.00, 0.60, 10.0),
)


@dataclass(frozen=True)
class Violation:
    rule:     Rule
    space_um: float
    run_um:   float
    x_um:     float
    y_um:     float

    def __str__(self):
        return (f"{self.rule.name} {self.space_um:.3f} um beside a {self.rule.layer} line wider than "
                f"{self.rule.wider_um:g} um over {self.run_um:.3f} um at ({self.x_um:.3f}, {self.y_um:.3f}), "
                f"{self.rule.space_um:g} um needed")


# ==============================================================================
# Geometry
# ==============================================================================
def axis(edge):
    """'x' for a horizontal edge, 'y' for a vertical one, None otherwise."""
    if edge.p1.y == edge.p2.y and edge.p1.x != edge.p2.x:
        return "x"
    if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y:
        return "y"
    return None


def facing(part, other):
    """Run and gap in dbu of two parallel axis edges."""
    if axis(part) == "x":
        low  = max(min(part.p1.x, part.p2.x), min(other.p1.x, other.p2.x))
        high = min(max(part.p1.x, part.p2.x), max(other.p1.x, other.p2.x))
        return high - low, abs(part.p1.y - other.p1.y)
    low  = max(min(part.p1.y, part.p2.y), min(other.p1.y, other.p2.y))
    high = min(max(part.p1.y, part.p2.y), max(other.p1.y, other.p2.y))
    return high - low, abs(part.p1.x - other.p1.x)


def violations(layout, cell, rule):
    """Every pair of facing edges of the rule's metal that breaks it.

    Both lines may be wide, and a notch of one polygon counts as well as
    the gap between two."""
    dbu    = layout.dbu
    index  = layout.find_layer(rule.number, DRAWING)
    if index is None:
        return []
    metal  = db.Region(cell.begin_shapes_rec(index)).merged()
    half   = round(rule.wider_um / 2.0 / dbu)
    space  = round(rule.space_um / dbu)
    run    = round(rule.run_um / dbu)
    wide   = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    close  = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)

    found = []
    for pair in close.each():
        worst = None
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                if axis(part) is None or axis(other) is None:
                    raise SpacingError(f"{cell.name}: {rule.layer} edges {edge} and {other} are not horizontal "
                                       f"or vertical, and {rule.name} is judged only on those")
                if axis(part) != axis(other):
                    continue
                length, gap = facing(part, other)
                if length > run and gap < space and (worst is None or (gap, -length) < worst):
                    worst = (gap, -length)
        if worst is not None:
            centre = pair.bbox().center()
            found.append(Violation(rule, worst[0] * dbu, -worst[1] * dbu, centre.x * dbu, centre.y * dbu))
    return found


# ==============================================================================
# Layouts
# ==============================================================================
def check(path, rules=RULES):
    """Violations of the rules in the one top cell of a GDS."""
    try:
        layout = read_layout(path)
        cell = top_cell(layout)
    except DrawnError as error:
        raise SpacingError(str(error)) from None
    numbers = {rule.number for rule in rules}
    if all(layout.find_layer(number, DRAWING) is None or
           db.Region(cell.begin_shapes_rec(layout.find_layer(number, DRAWING))).is_empty() for number in numbers):
        raise SpacingError(f"{path}: {cell.name} has no shape on {', '.join(sorted({r.layer for r in rules}))}")
    found = []
    for rule in rules:
        found += violations(layout, cell, rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagoon.spacing",
                                     description="Metal space beside lines wider than the rules' widths "
                                                 f"({', '.join(rule.name for rule in RULES)})")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    total = 0
    for path in arguments.gds:
        try:
            found = check(path)
        except SpacingError as error:
            print(f"spacing: {error}", file=sys.stderr)
            return 2
        for violation in found:
            print(f"{path}: {violation}")
        total += len(found)
    print(f"spacing: {total} violations of {', '.join(rule.name for rule in RULES)} "
          f"in {len(arguments.gds)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
