# ------------------------------------------------------------------------------
# parasitics.py    Wiring capacitance of the drawn filter and mixer
# ------------------------------------------------------------------------------
import functools
import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import floorplan
from . import polyphase

# ==============================================================================
# Kit extraction rules
# ==============================================================================
# The coefficients are read from the kit's own Magic rules on every run, so
# the estimate moves with the kit that signoff extracts with.  Only the
# nominal variant "()" is read, which is the style signoff extracts in.
RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic"
         / "ihp-sg13g2-extract.tech")

# Kit layer and its Magic type list, bottom up
LAYERS = {
    "GatPoly":    "allpoly",
    "Metal1":     "allm1",
    "Metal2":     "allm2",
    "Metal3":     "allm3",
    "Metal4":     "allm4",
    "Metal5":     "allm5",
    "TopMetal1":  "allm6",
}
ORDER = tuple(LAYERS)

# Rule lines and their field counts after the keyword
KEYWORDS = {
    "defaultareacap":      (3,),
    "defaultperimeter":    (3,),
    "defaultsidewall":     (3, 4),
    "defaultoverlap":      (5,),
    "defaultsideoverlap":  (5,),
}

# Magic spreads an edge's fringe over its side halo as (2/pi) atan(k d) at a
# distance d from the edge, with k 0.02 /um for each aF/um2 of the area
# coefficient between the two layers.  The rules file does not say so.  The
# figure was matched to Magic's extraction of single wires over and under
# strips 0.6 to 21 um wide, which route_capacitance reproduces exactly.
FRINGE_RATE  = 0.02
ATTO         = 1e-18


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    """Coefficients in aF/um2 (area, overlap) and aF/um (fringe, side overlap, sidewall)."""
    path: Path
    halo: float
    areas: dict
    fringes: dict
    sidewalls: dict
    overlaps: dict
    side_overlaps: dict

    def _get(self, table, key, keyword):
        if key not in table:
            raise RulesError(f"{self.path} has no {keyword} line for {key}")
        return table[key]

    def area(self, layer):
        return self._get(self.areas, LAYERS[layer], "defaultareacap")

    def fringe(self, layer):
        return self._get(self.fringes, LAYERS[layer], "defaultperimeter")

    def sidewall(self, layer):
        """Coefficient and offset: layer to layer across a gap g takes coefficient / (g + offset) per um."""
        return self._get(self.sidewalls, LAYERS[layer], "defaultsidewall")

    def overlap(self, first, second):
        """Area coefficient between two layers, the upper over the lower, in either order."""
        upper, lower = sorted((first, second), key=ORDER.index, reverse=True)
        return self._get(self.overlaps, (LAYERS[upper], LAYERS[lower]), "defaultoverlap")

    def side_overlap(self, edge, other):
        """Fringe from an edge of one layer onto the other layer, above or below."""
        return self._get(self.side_overlaps, (LAYERS[edge], LAYERS[other]), "defaultsideoverlap")

    def spread(self, coefficient, distance):
        """Part of an edge's fringe that lands within distance um of it."""
        return 2.0 / math.pi * math.atan(FRINGE_RATE * coefficient * min(max(distance, 0.0), self.halo))


def first_type(text):
    """The leading type list of a rule field such as allm6,mimcc/m6."""
    return text.split(",")[0].split("/")[0]


@functools.lru_cache(maxsize=None)
def rules(path=RULES):
    """The nominal capacitance rules of a Magic extraction file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RulesError(f"can't read the Magic extraction rules {path} ({error.strerror}), "
                         f"is PDK_ROOT set?") from None

    def garbled(number, line):
        return RulesError(f"{path}:{number}: garbled rule {line.strip()!r}")

    halo = None
    tables = {keyword: {} for keyword in KEYWORDS}
    nominal = False
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        keyword, fields = words[0], words[1:]
        if keyword == "sidehalo":
            try:
                (halo,) = map(float, fields)
            except ValueError:
                raise garbled(number, line) from None
        elif keyword == "variants":
            nominal = fields == ["()"]
        elif nominal and keyword in KEYWORDS:
            if len(fields) not in KEYWORDS[keyword]:
                raise garbled(number, line)
            try:
                if keyword in ("defaultoverlap", "defaultsideoverlap"):
                    key, value = (first_type(fields[0]), first_type(fields[2])), float(fields[4])
                elif keyword == "defaultsidewall":
                    key = first_type(fields[0])
                    value = (float(fields[2]), float(fields[3]) if len(fields) == 4 else 0.0)
                else:
                    key, value = first_type(fields[0]), float(fields[2])
            except ValueError:
                raise garbled(number, line) from None
            tables[keyword][key] = value
    if halo is None:
        raise RulesError(f"{path} has no sidehalo line")
    if not any(tables.values()):
        raise RulesError(f"{path} has no nominal capacitance rules under variants ()")
    return Rules(path, halo, tables["defaultareacap"], tables["defaultperimeter"], tables["defaultsidewall"],
                 tables["defaultoverlap"], tables["defaultsideoverlap"])


# ==============================================================================
# Shapes, in aF
# ==============================================================================
def wire(kit, length, width, layer):
    """A rectangle over the substrate with every edge free."""
    return length * width * kit.area(layer) + 2.0 * (length + width) * kit.fringe(layer)


def sidewall(kit, length, gap, layer):
    coefficient, offset = kit.sidewall(layer)
    return length * coefficient / (gap + offset)


def fringe_onto(kit, length, edge, other, near, far):
    """Fringe from an edge of one layer onto another layer lying near to far um out from it."""
    coefficient = kit.overlap(edge, other)
    return length * kit.side_overlap(edge, other) * (kit.spread(coefficient, far) - kit.spread(coefficient, near))


def shaded_fringe(kit, length, layer, distance):
    """Substrate fringe of an edge that a neighbour distance um away shades beyond."""
    return length * kit.fringe(layer) * kit.spread(kit.area(layer), distance)


def top_strap(kit, length, overhang):
    """TopMetal1 strap off a top plate: over the bottom plate's overhang, then over the substrate."""
    width = 2.0 * floorplan.TOP_HALF_UM
    free = length - overhang
    return (overhang * width * kit.overlap("TopMetal1", "Metal5")
            + free * width * kit.area("TopMetal1") + (2.0 * free + width) * kit.fringe("TopMetal1"))


# ==============================================================================
# Straight routes
# ==============================================================================
def route_capacitance(length_um, width_um, layer, shield_layer=None, shield_width_um=None, kit=None):
    """Capacitance (F) of a straight wire to the substrate, or over or under a grounded strip.

    The strip runs centred along the wire on the next metal up or down, and
    coupling to it counts as to ground."""
    kit = kit or rules()
    if shield_layer is None:
        return wire(kit, length_um, width_um, layer) * ATTO
    if "GatPoly" in (layer, shield_layer) or abs(ORDER.index(shield_layer) - ORDER.index(layer)) != 1:
        raise ValueError(f"a shield for {layer} must be on the metal next to it, not {shield_layer}")
    if shield_width_um is None or shield_width_um <= 0.0:
        raise ValueError(f"the {shield_layer} shield needs a width")

    below = ORDER.index(shield_layer) < ORDER.index(layer)
    covered = min(width_um, shield_width_um)
    overhang = abs(shield_width_um - width_um) / 2.0
    capacitance = length_um * covered * kit.overlap(layer, shield_layer) + 2.0 * width_um * kit.fringe(layer)

    # A strip below takes the wire's area off the substrate and, where it
    # reaches past the wire, the near part of each edge's fringe.  A strip
    # above leaves both to the substrate.
    uncovered = width_um - covered if below else width_um
    capacitance += length_um * uncovered * kit.area(layer)
    if shield_width_um > width_um:
        shaded = shaded_fringe(kit, length_um, layer, overhang) if below else 0.0
        capacitance += 2.0 * (fringe_onto(kit, length_um, layer, shield_layer, 0.0, overhang)
                              + length_um * kit.fringe(layer) - shaded)
    else:
        capacitance += 2.0 * (fringe_onto(kit, length_um, shield_layer, layer, 0.0, overhang)
                              + length_um * kit.fringe(layer))
    return capacitance * ATTO


# ==============================================================================
# Kit device outlines
# ==============================================================================
# rppd head: GatPoly past the body, and (width less, length) of the Metal1
# and Metal2 pads on its contacts
HEAD_LENGTH_UM        = 0.43
HEAD_METAL1_UM        = (0.04, 0.29)
HEAD_METAL2_UM        = (0.14, 0.37)

# sg13_lv_nmos: (width, finger width less) of the source and drain strips,
# and the gaps to the gate strips across their ends
STRIP_METAL1_UM       = (0.26, 0.14)
STRIP_METAL2_UM       = (0.20, 0.27)
GATE_GAP_METAL1_UM    = 0.185
GATE_GAP_METAL2_UM    = 0.255


def head(kit, width):
    """One rppd head: its GatPoly past the body and the fringe of the pads on it."""
    poly = width * HEAD_LENGTH_UM * kit.area("GatPoly") + (width + 2.0 * HEAD_LENGTH_UM) * kit.fringe("GatPoly")
    pads = sum(2.0 * (width - shorter + length) * kit.fringe(layer)
               for layer, (shorter, length) in (("Metal1", HEAD_METAL1_UM), ("Metal2", HEAD_METAL2_UM)))
    return poly + pads


# ==============================================================================
# Filter nodes
# ==============================================================================
def filter_wiring(plan, kit=None):
    """Capacitance (F) of each node kind's own wiring in the filter cell, by part.

    Slice k holds C1 and C2 of phase k, whose bottom plates belong to phase
    k - 1.  Coupling to other nodes counts as to ground."""
    kit = kit or rules()
    plate_x, plate_y = 2.0 * plan.plate_x, 2.0 * plan.plate_y
    overhang = floorplan.PLATE_OVERHANG_UM + floorplan.TOP_PLATE_INSET_UM
    channel_low, channel_high = plan.channel
    wire_width = 2.0 * floorplan.WIRE_HALF_UM
    line_width = 2.0 * floorplan.LINE_HALF_UM

    # Bottom plates: Metal5, C1 and C2 facing across the capacitor gap
    bottom_plate = (plate_x * plate_y * kit.area("Metal5") + (plate_x + 2.0 * plate_y) * kit.fringe("Metal5")
                    + shaded_fringe(kit, plate_x, "Metal5", floorplan.CAP_GAP_UM))
    plate_gap = sidewall(kit, plate_x, floorplan.CAP_GAP_UM, "Metal5")

    # Top plates: fringe onto the bottom plate's overhang and past it
    top_edge = 4.0 * (plan.top_plate_x + plan.top_plate_y)
    top_plate = fringe_onto(kit, top_edge, "TopMetal1", "Metal5", 0.0, overhang)
    top_ground = top_edge * kit.fringe("TopMetal1") - shaded_fringe(kit, top_edge, "TopMetal1", overhang)

    # Top plates facing: C1 (MID) and C2 (OUT) across the capacitor gap, and
    # each C2 with the C2 of both neighbouring phases across the axes
    top_gap = sidewall(kit, 2.0 * plan.top_plate_x, floorplan.CAP_GAP_UM + 2.0 * overhang, "TopMetal1")
    tops_across = 2.0 * sidewall(kit, 2.0 * plan.top_plate_x, 2.0 * (floorplan.FILTER_CORNER_UM + overhang),
                                 "TopMetal1")
    plates_across = 2.0 * sidewall(kit, plate_x, 2.0 * floorplan.FILTER_CORNER_UM, "Metal5")

    # The Metal3 riser runs beside both bottom plates' east edges
    near = plan.riser_x - floorplan.LINE_HALF_UM - (plan.cap_x + plan.plate_x)
    riser_beside = (fringe_onto(kit, plate_y, "Metal3", "Metal5", near, near + plate_x)
                    + fringe_onto(kit, plate_y, "Metal5", "Metal3", near, near + line_width))

    # Entry from the slice edge: the stack's pads, then Metal5 onto the plate
    entry_length = floorplan.FILTER_CORNER_UM - floorplan.ENTRY_X_UM + floorplan.STACK_HALF_UM
    pads = 4.0 * 2.0 * floorplan.STACK_HALF_UM * (kit.fringe("Metal4") + kit.fringe("Metal5"))
    entry = entry_length * (kit.area("Metal5") + 2.0 * kit.fringe("Metal5")) + pads

    # Exit stub up to the slice edge and the run along the next slice's edge
    tail = -channel_high + floorplan.ENTRY_X_UM + floorplan.STACK_HALF_UM

    # IN: Metal4 channel from R1 to the pin, Metal3 line down to R1's top.
    # A grounded Metal5 plate covers the channel from just west of R1 and
    # the line where the OUT strap crosses it.
    margin = floorplan.SHIELD_MARGIN_UM
    in_channel = plan.edge - min(plan.in_exit, plan.r1_x) + floorplan.WIRE_HALF_UM + tail
    shielded = plan.edge - plan.r1_x + margin
    bare = in_channel - shielded
    channel = (bare * (wire_width * kit.area("Metal4") + 2.0 * kit.fringe("Metal4"))
               + route_capacitance(shielded, wire_width, "Metal4", "Metal5", wire_width + margin, kit) / ATTO)
    in_line = channel_low - plan.in_y + floorplan.TERMINAL_HALF_UM
    under = min(channel_low - plan.strap_bottom + margin / 2.0, in_line)
    line_shield = under * (line_width * kit.overlap("Metal3", "Metal5")
                           + 2.0 * fringe_onto(kit, 1.0, "Metal3", "Metal5", 0.0, margin - floorplan.LINE_HALF_UM))
    nodes = {"IN": {
        "bottom_plate":   bottom_plate,
        "plate_gap":      plate_gap,
        "top_plate":      top_plate,
        "riser_beside":   riser_beside,
        "channel":        channel,
        "entry":          entry,
        "line":           wire(kit, in_line, line_width, "Metal3"),
        "line_shield":    line_shield,
        "head":           head(kit, plan.r1_width),
    }}

    # MID: Metal3 riser and channel, the channel along the top of the
    # previous phase's C2, Metal2 straps to both resistor bottoms and the
    # TopMetal1 strap to C1's top plate
    mid_low = min(plan.mid_exit - floorplan.WIRE_HALF_UM, plan.riser_x - floorplan.LINE_HALF_UM)
    mid_high = max(plan.mid_exit + floorplan.WIRE_HALF_UM, plan.riser_x + floorplan.LINE_HALF_UM)
    run = min(mid_high, plan.cap_x + plan.plate_x) - max(mid_low, plan.cap_x - plan.plate_x)
    gap = -floorplan.FILTER_CORNER_UM - channel_low
    channel_plate = (fringe_onto(kit, run, "Metal3", "Metal5", gap, gap + plate_y)
                     + fringe_onto(kit, run, "Metal5", "Metal3", gap, gap + wire_width))
    straps = sum(wire(kit, x + width / 2.0 - floorplan.RPPD_PAD_INSET_UM - plan.riser_x + floorplan.LINE_HALF_UM,
                      2.0 * floorplan.STRAP_HALF_UM, "Metal2")
                 for x, width in ((plan.r1_x, plan.r1_width), (plan.r2_x, plan.r2_width)))
    c1_strap = plan.riser_x + floorplan.TOP_HALF_UM - plan.cap_x - plan.top_plate_x
    nodes["MID"] = {
        "bottom_plate":   bottom_plate,
        "plate_gap":      plate_gap,
        "top_plates":     2.0 * top_plate,
        "top_gap":        top_gap,
        "risers_beside":  3.0 * riser_beside,
        "riser":          wire(kit, channel_high - plan.riser_bottom, line_width, "Metal3"),
        "channel":        wire(kit, mid_high - mid_low + tail, wire_width, "Metal3"),
        "channel_plate":  2.0 * channel_plate,
        "plates_across":  plates_across,
        "entry":          entry,
        "straps":         straps,
        "top_strap":      top_strap(kit, c1_strap, overhang),
        "heads":          head(kit, plan.r1_width) + head(kit, plan.r2_width),
    }

    # OUT: C2's top plate, the TopMetal1 strap over the IN line's plate and
    # down to R2's top, and Metal3 to the pin under a grounded Metal4 cover
    top_width = 2.0 * floorplan.TOP_HALF_UM
    c2_strap = plan.r2_x + floorplan.TOP_HALF_UM - plan.cap_x - plan.top_plate_x
    crossing = top_width * 2.0 * margin * (kit.overlap("TopMetal1", "Metal5") - kit.area("TopMetal1"))
    drop = max(plan.strap_bottom - plan.out_y + floorplan.TOP_HALF_UM, 0.0)
    uncovered = floorplan.STACK_HALF_UM + floorplan.COVER_SPACE_UM
    covered = plan.edge - plan.r2_x - uncovered
    out_wire = (uncovered * (wire_width * kit.area("Metal3") + 2.0 * kit.fringe("Metal3"))
                + route_capacitance(covered, wire_width, "Metal3", "Metal4", 2.0 * floorplan.COVER_HALF_UM, kit)
                / ATTO)
    nodes["OUT"] = {
        "top_plate":      top_plate + top_ground,
        "top_gap":        top_gap,
        "tops_across":    tops_across,
        "top_strap":      top_strap(kit, c2_strap, overhang) + crossing,
        "top_drop":       drop * (top_width * kit.area("TopMetal1") + 2.0 * kit.fringe("TopMetal1")),
        "wire":           out_wire,
        "stack":          pads,
        "head":           head(kit, plan.r2_width),
    }
    return {kind: {name: value * ATTO for name, value in parts.items()} for kind, parts in nodes.items()}


# ==============================================================================
# Mixer IF rails
# ==============================================================================
SOURCE_COMB_UM = 0.2


def mixer_wiring(plan, kit=None):
    """Capacitance (F) of each IF rail of the mixer cell, by part.

    IFP runs along the bottom of the cell and IFN above it.  Each takes the
    sources of two switches, whose drains are on the RF rails."""
    kit = kit or rules()
    rail_width = floorplan.TRACK_WIDTH_UM
    gap = floorplan.TRACK_GAP_UM

    # Metal4 rails, the whole cell wide and a track gap apart
    rail = (plan.width * rail_width * kit.area("Metal4") + (plan.width + 2.0 * rail_width) * kit.fringe("Metal4")
            + shaded_fringe(kit, plan.width, "Metal4", gap))

    # Each switch's Metal3 source bus, its drop to the rail and its combs up
    # into the switch
    span = plan.fingers * plan.pitch + SOURCE_COMB_UM
    drop = min(floorplan.DROP_WIDTH_UM, span)
    bus_top = plan.source_bus + floorplan.BUS_WIDTH_UM
    sources = (plan.fingers + 1) // 2
    comb = plan.switch_y - plan.comb_start + 0.06 - plan.source_bus
    source_metal = (wire(kit, span, floorplan.BUS_WIDTH_UM, "Metal3")
                    + sources * wire(kit, comb, SOURCE_COMB_UM, "Metal3"))

    # The other rail: side by side, IFP's drops under IFN, and IFN's edge a
    # track gap from IFP's buses
    above = bus_top - plan.rails["IFN"][1]
    crossing = (drop * rail_width * kit.overlap("Metal4", "Metal3")
                + fringe_onto(kit, drop, "Metal4", "Metal3", 0.0, above)
                + fringe_onto(kit, drop, "Metal4", "Metal3", 0.0, gap)
                + 2.0 * fringe_onto(kit, rail_width, "Metal3", "Metal4", 0.0, kit.halo))
    beside = (fringe_onto(kit, span, "Metal4", "Metal3", gap, gap + floorplan.BUS_WIDTH_UM)
              + fringe_onto(kit, span, "Metal3", "Metal4", gap, gap + rail_width))
    other_rail = sidewall(kit, plan.width, gap, "Metal4") + 2.0 * (crossing + beside)

    # Drains: the source and drain strips face each other across every gate
    metal1_width, metal1_shorter = STRIP_METAL1_UM
    metal2_width, metal2_shorter = max(STRIP_METAL2_UM[0], plan.strip_width), STRIP_METAL2_UM[1]
    drains = plan.fingers * (
        sidewall(kit, plan.finger_width - metal1_shorter, plan.pitch - metal1_width, "Metal1")
        + sidewall(kit, plan.finger_width - metal2_shorter, plan.pitch - metal2_width, "Metal2"))

    # Gate: the gate strips across the source strips' ends, and the source
    # strips' fringe onto the gate fingers either side
    near = (plan.pitch - plan.gate_length - metal1_width) / 2.0
    gate = sources * (sidewall(kit, 2.0 * metal1_width, GATE_GAP_METAL1_UM, "Metal1")
                      + sidewall(kit, 2.0 * metal2_width, GATE_GAP_METAL2_UM, "Metal2")
                      + 2.0 * fringe_onto(kit, plan.finger_width - metal1_shorter, "Metal1", "GatPoly",
                                          near, near + plan.gate_length))

    rails = {}
    for name in ("IFP", "IFN"):
        rails[name] = {
            "rail":          rail,
            "other_rail":    other_rail,
            "drops":         2.0 * wire(kit, bus_top - plan.rails[name][0], drop, "Metal3"),
            "source_metal":  2.0 * source_metal,
            "drains":        2.0 * drains,
            "gates":         2.0 * gate,
        }
    return {name: {part: value * ATTO for part, value in parts.items()} for name, parts in rails.items()}


# ==============================================================================
# Allowance on the filter nodes
# ==============================================================================
# Top-cell routes: IN on Metal5 over a grounded Metal4 strip, its short
# Metal3 dip counted alike, and OUT on Metal3 under a grounded Metal4 cover
IN_ROUTE_LAYER             = "Metal5"
IN_ROUTE_WIDTH_UM          = 2.0 * floorplan.IN_HALF_UM
IN_SHIELD_WIDTH_UM         = 2.0 * floorplan.IN_STRIP_UM
OUT_ROUTE_LAYER            = "Metal3"
OUT_ROUTE_WIDTH_UM         = 2.0 * floorplan.OUT_HALF_UM
OUT_SHIELD_WIDTH_UM        = 2.0 * floorplan.OUT_COVER_UM
SHIELD_LAYER               = "Metal4"


@dataclass(frozen=True)
class Routes:
    """Top-cell route of every filter IN and OUT node, each along its own Metal4 ground strip."""
    in_length_um: float
    out_length_um: float
    in_shield_width_um: float = IN_SHIELD_WIDTH_UM
    out_shield_width_um: float = OUT_SHIELD_WIDTH_UM

    def capacitance(self, kit=None):
        """IN and OUT route capacitance (F)."""
        return (route_capacitance(self.in_length_um, IN_ROUTE_WIDTH_UM, IN_ROUTE_LAYER, SHIELD_LAYER,
                                  self.in_shield_width_um, kit),
                route_capacitance(self.out_length_um, OUT_ROUTE_WIDTH_UM, OUT_ROUTE_LAYER, SHIELD_LAYER,
                                  self.out_shield_width_um, kit))


@dataclass(frozen=True)
class Allowance:
    """Wiring capacitance (F) on the filter's IN, MID and OUT nodes, by part."""
    filter: dict
    mixer_rail_name: str
    mixer_rail_f: float
    routes: Routes
    in_route_f: float
    out_route_f: float

    def parts(self, kind):
        parts = {"filter_cell": sum(self.filter[kind].values())}
        if kind == "IN":
            parts.update(mixer_rail=self.mixer_rail_f, route=self.in_route_f)
        elif kind == "OUT":
            parts.update(route=self.out_route_f)
        return parts

    def total(self, kind):
        return sum(self.parts(kind).values())

    @property
    def nodes(self):
        """The totals as the filter model takes them."""
        return polyphase.Parasitic(self.total("IN"), self.total("MID"), self.total("OUT"))


def busier_rail(rails):
    """Name and capacitance of the IF rail with the larger total."""
    name = max(rails, key=rails.get)
    return name, rails[name]


def allowance(filter_plan, mixer_plan, routes, kit=None):
    """Allowance of a drawn filter fed by two drawn mixers over the top cell's routes.

    Every IN node takes the busier of the two IF rails, so the four phases
    stay alike in the model."""
    kit = kit or rules()
    rails = {name: sum(parts.values()) for name, parts in mixer_wiring(mixer_plan, kit).items()}
    name, rail = busier_rail(rails)
    return Allowance(filter_wiring(filter_plan, kit), name, rail, routes, *routes.capacitance(kit))
