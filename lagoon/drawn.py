# ------------------------------------------------------------------------------
# drawn.py    Drawn route lengths of the filter pins' nets
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# IHP SG13G2 GDS layers, lower to upper, each via joining the metals beside it
METALS   = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126))
VIAS     = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125))
DRAWING  = 0
PIN      = 2
LABEL    = 25

TOP      = "downconverter"
FILTER   = "polyphase_filter"
PINS     = ("IN0", "IN1", "IN2", "IN3", "OUT0", "OUT1", "OUT2", "OUT3")
INPUTS   = PINS[:4]
OUTPUTS  = PINS[4:]

# Greatest gap between the IN routes' drawn lengths
TOLERANCE_UM = 0.5


class DrawnError(Exception):
    pass


@dataclass
class Net:
    """Metal of the top cell joined to one filter pin.

    areas holds the merged area of the net on each metal layer in um2.
    A layer's length is that area over the route width, so it counts every
    shape of the net on the layer: wires, via and stack pads, load plates
    and the stub over the pin. A wire of width w drawn with flush ends reads
    its centre-line length exactly, and with square ends (w/2 past each end)
    it reads w longer."""
    name:   str
    layer:  str
    width:  float
    areas:  dict = field(default_factory=dict)

    @property
    def lengths(self):
        return {layer: area / self.width for layer, area in self.areas.items()}

    @property
    def length(self):
        return sum(self.lengths.values())


# ==============================================================================
# Layout
# ==============================================================================
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrawnError(f"{path}: can't be read as GDS ({error})") from None
    return layout


def top_cell(layout, name=None):
    if name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise DrawnError(f"the GDS holds {len(tops)} top cells, name one")
        return layout.cell(tops[0])
    cell = layout.cell(name)
    if cell is None:
        raise DrawnError(f"the GDS has no cell {name}")
    return cell


def filter_instance(top, name=FILTER):
    """Placement of the one filter instance directly under the top cell."""
    instances = [instance for instance in top.each_inst() if instance.cell.name == name]
    if len(instances) != 1:
        raise DrawnError(f"{top.name} places {len(instances)} instances of {name}, one expected")
    instance = instances[0]
    if instance.is_regular_array() and instance.size() > 1:
        raise DrawnError(f"{top.name} places {name} as an array")
    return instance.cell, instance.dcplx_trans


# ==============================================================================
# Filter pins
# ==============================================================================
def cell_pins(layout, cell, names=PINS):
    """Metal and pin box of each named label of the cell, in the cell's own frame.

    A label is a text on a metal's label or pin purpose, and its pin box is
    the pin-purpose shape of that metal under the text."""
    found = {}
    for metal, number in METALS:
        texts = [index for index in (layout.find_layer(number, LABEL), layout.find_layer(number, PIN))
                 if index is not None]
        pins  = layout.find_layer(number, PIN)
        for index in texts:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                name = shape.text_string
                if name not in names:
                    continue
                point = shape.dtext.trans.disp
                boxes = [] if pins is None else [
                    pin.dbbox() for pin in cell.shapes(pins).each(db.Shapes.SBoxes | db.Shapes.SPolygons)
                    if pin.dbbox().contains(db.DPoint(point.x, point.y))]
                if not boxes:
                    raise DrawnError(f"{cell.name}: label {name} on {metal} has no pin shape under it")
                if name in found and found[name] != (metal, boxes[0]):
                    raise DrawnError(f"{cell.name}: label {name} is placed twice")
                found[name] = (metal, boxes[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise DrawnError(f"{cell.name}: no label {', '.join(missing)}")
    return found


# ==============================================================================
# Connectivity
# ==============================================================================
def own_shapes(layout, top):
    """Merged shapes of the top cell alone on every metal and via layer."""
    regions = {}
    for name, number in METALS + VIAS:
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        regions[name] = region.merged()
    return regions


def flood(regions, metal, box):
    """Top-cell shapes on each layer joined to a pin box on the given metal.

    Cuts must overlap a metal by some area to join it, so shapes that only
    touch at an edge stay apart."""
    order = [name for name, _ in METALS]
    cuts  = [name for name, _ in VIAS]
    seed  = db.Region(box)
    net   = {name: db.Region() for name in order + cuts}

    net[metal] = regions[metal].interacting(seed)
    level = order.index(metal)
    for cut in cuts[max(level - 1, 0):level + 1]:
        net[cut] = regions[cut].overlapping(seed)

    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for position, cut in enumerate(cuts):
            lower, upper = order[position], order[position + 1]
            net[cut] = regions[cut].overlapping(net[lower]) + regions[cut].overlapping(net[upper]) + net[cut]
            net[cut].merge()
        for position, metal_name in enumerate(order):
            joined = net[metal_name].dup()
            if position > 0:
                joined += regions[metal_name].overlapping(net[cuts[position - 1]])
            if position < len(cuts):
                joined += regions[metal_name].overlapping(net[cuts[position]])
            net[metal_name] = regions[metal_name].interacting(joined.merged())
    return net


# ==============================================================================
# Measurement
# ==============================================================================
def measure(path, width_um, top=None, names=PINS, filter_name=FILTER):
    """Net of each named filter pin in the top cell of a GDS, as Net records."""
    if not width_um > 0.0:
        raise DrawnError(f"route width {width_um!r} um: must be above zero")
    layout = read_layout(path)
    cell = top_cell(layout, top)
    filter_cell, placement = filter_instance(cell, filter_name)
    pins = cell_pins(layout, filter_cell, names)
    regions = own_shapes(layout, cell)
    scale = layout.dbu * layout.dbu

    nets = {}
    for name in names:
        metal, box = pins[name]
        seed = placement * box
        shapes = flood(regions, metal, seed.to_itype(layout.dbu))
        areas = {layer: shapes[layer].area() * scale for layer, _ in METALS if not shapes[layer].is_empty()}
        if not areas:
            raise DrawnError(f"no metal of {cell.name} meets filter pin {name} on {metal}")
        nets[name] = Net(name, metal, width_um, areas)
    return nets


def spread(values):
    """Least and greatest entries of a name -> value map and the gap between them."""
    if len(values) < 2:
        raise DrawnError("a spread needs two values at least")
    least    = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return least, greatest, values[greatest] - values[least]


def alike(values, tolerance_um=TOLERANCE_UM):
    return spread(values)[2] <= tolerance_um


# ==============================================================================
# Command line
# ==============================================================================
def table(nets):
    used = [layer for layer, _ in METALS if any(layer in net.areas for net in nets.values())]
    lines = [f"{'net':<6}{'pin':<8}" + "".join(f"{layer:>11}" for layer in used) + f"{'total um':>11}"]
    for net in nets.values():
        lengths = net.lengths
        cells = "".join(f"{lengths[layer]:>11.2f}" if layer in lengths else f"{'':>11}" for layer in used)
        lines.append(f"{net.name:<6}{net.layer:<8}{cells}{net.length:>11.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagoon.drawn",
                                     description="Drawn length of each filter pin's net in the top cell, "
                                                 "as metal area over the route width")
    parser.add_argument("gds")
    parser.add_argument("--width-um", type=float, required=True, help="route width that the areas are divided by")
    parser.add_argument("--top", default=None, help="top cell (default: the GDS's only top cell)")
    parser.add_argument("--filter", default=FILTER, help=f"filter cell (default {FILTER})")
    parser.add_argument("--pins", nargs="+", default=list(PINS))
    arguments = parser.parse_args(argv)
    try:
        nets = measure(arguments.gds, arguments.width_um, arguments.top, tuple(arguments.pins), arguments.filter)
    except DrawnError as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 1
    print(table(nets))
    inputs = {name: nets[name].length for name in INPUTS if name in nets}
    if len(inputs) > 1:
        least, greatest, gap = spread(inputs)
        print(f"IN spread {gap:.2f} um ({least} {inputs[least]:.2f} um to {greatest} {inputs[greatest]:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
