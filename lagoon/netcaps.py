# ------------------------------------------------------------------------------
# netcaps.py    Total extracted capacitance of a net
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A SPICE number with an optional scale, and the unit F only after a scale
# (1.2fF), because a bare trailing F is itself the femto scale.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)

# Greatest distance of one net's total from the mean of its group
TOLERANCE = 0.02

# An inline comment, which ngspice starts with a $ after a blank
COMMENT = re.compile(r"\s\$.*")

# An rc extraction names a net's other pieces NET__1, NET__2 and so on
PIECE = "__"


class NetcapsError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name:   str
    first:  str
    second: str
    farads: float


# ==============================================================================
# Netlist
# ==============================================================================
def value(text, where):
    """Farads of a SPICE value such as 1.2e-15, 1.2f or 1.2fF."""
    match = NUMBER.fullmatch(text)
    if match is None or (match.group(3) and not match.group(2)):
        raise NetcapsError(f"{where}: {text!r} is not a capacitance")
    number = float(match.group(1))
    if match.group(2):
        number *= SCALES[match.group(2).lower()]
    return number


def logical_lines(lines):
    """Numbered lines with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(lines, start=1):
        stripped = COMMENT.sub("", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])
    return joined


def capacitors(lines, cell=None, source="netlist"):
    """Capacitors of a netlist, of one subcircuit if a cell is named.

    Without a cell the netlist may hold one subcircuit at most, so that
    net names are not mixed across cells."""
    found, inside, cells = [], cell is None, []
    for number, line in logical_lines(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cells.append(words[1] if len(words) > 1 else "")
            inside = cell is None or (len(words) > 1 and words[1].lower() == cell.lower())
            continue
        if keyword == ".ends":
            inside = cell is None
            continue
        if not inside or keyword[0] != "c":
            continue
        where = f"{source} line {number}"
        if len(words) != 4:
            raise NetcapsError(f"{where}: {line!r} is not 'Cname a b value'")
        found.append(Capacitor(words[0], words[1], words[2], value(words[3], where)))

    if cell is None and len(cells) > 1:
        raise NetcapsError(f"{source}: holds {len(cells)} subcircuits ({', '.join(cells)}), name one")
    if cell is not None and cell.lower() not in (name.lower() for name in cells):
        raise NetcapsError(f"{source}: has no subcircuit {cell}")
    return found


def read_capacitors(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise NetcapsError(f"{path}: no such netlist")
    return capacitors(path.read_text(errors="replace").splitlines(), cell, str(path))


# ==============================================================================
# Net totals
# ==============================================================================
def belongs(node, net):
    """True for the net itself or one of its rc pieces, in any case."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + PIECE)


def net_total(parts, net):
    """Farads of every capacitor with one end on the net or its pieces.

    A coupling capacitor counts once, and one between two pieces of the net
    counts not at all."""
    touching = [part for part in parts if belongs(part.first, net) or belongs(part.second, net)]
    if not touching:
        raise NetcapsError(f"net {net} is absent: no capacitor touches it")
    return sum(part.farads for part in touching if not (belongs(part.first, net) and belongs(part.second, net)))


def net_totals(path, nets, cell=None):
    parts = read_capacitors(path, cell)
    return {net: net_total(parts, net) for net in nets}


def worst_deviation(values):
    """Entry of a name -> value map farthest from the mean, and that distance
    as a fraction of the mean."""
    if len(values) < 2:
        raise NetcapsError("a deviation needs two values at least")
    mean = sum(values.values()) / len(values)
    if not mean > 0.0:
        raise NetcapsError(f"the mean is {mean!r}, so no fraction of it can be given")
    worst = max(values, key=lambda name: abs(values[name] - mean))
    return worst, abs(values[worst] - mean) / mean


def alike(values, tolerance=TOLERANCE):
    return worst_deviation(values)[1] <= tolerance


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagoon.netcaps",
                                     description="Total extracted capacitance of nets, their rc pieces included")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", default=None, help="subcircuit to read (needed when the file holds several)")
    arguments = parser.parse_args(argv)
    try:
        totals = net_totals(arguments.netlist, arguments.nets, arguments.cell)
    except NetcapsError as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 1
    for net, farads in totals.items():
        print(f"{net:<12}{farads * 1e15:>10.3f} fF")
    if len(totals) > 1:
        worst, fraction = worst_deviation(totals)
        print(f"worst {worst}, {100.0 * fraction:.2f} % from the mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
