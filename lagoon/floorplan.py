# ------------------------------------------------------------------------------
# floorplan.py    Cell outlines as the layout generators draw them
# ------------------------------------------------------------------------------
import functools
import math
from dataclasses import dataclass

from . import switch

# ==============================================================================
# Rounding
# ==============================================================================
# pSD grows past a guard ring's diffusion when Magic writes the GDS
PSD_GROWTH_UM  = 0.03


class FloorplanError(Exception):
    pass


def tcl_round(value):
    """Tcl's round(), which takes halves away from zero."""
    return math.copysign(math.floor(abs(value) + 0.5), value)


def snap(value):
    """A device size as polyphase_filter.tcl rounds it, to 10 nm."""
    return tcl_round(100.0 * value) / 100.0


# ==============================================================================
# Kit generator outlines shared by both cells
# ==============================================================================
# Metal5 bottom plate 0.6 um past the MIM, TopMetal1 top plate 0.2 um inside
PLATE_OVERHANG_UM  = 0.6
TOP_PLATE_INSET_UM = 0.2


# ==============================================================================
# Polyphase filter
# ==============================================================================
# Routing widths and gaps of polyphase_filter.tcl
FILTER_RING_UM     = 0.8
FILTER_MARGIN_UM   = 1.0
FILTER_CORNER_UM   = 2.5
RESISTOR_DROP_UM   = 4.0
ENTRY_X_UM         = 1.0
CHANNEL_Y_UM       = -1.0
WIRE_HALF_UM       = 0.5
LINE_HALF_UM       = 0.3
STACK_HALF_UM      = 0.5
TOP_HALF_UM        = 0.82
CAP_GAP_UM         = 1.0
RISER_GAP_UM       = 1.0
COLUMN_GAP_UM      = 1.0
PIN_LENGTH_UM      = 2.0

# Grounded Metal4 cover over the OUT wire and Metal5 plate over the IN channel
COVER_HALF_UM      = 1.1
COVER_SPACE_UM     = 0.21
SHIELD_MARGIN_UM   = 0.8

# rppd outline: pSD past the body sideways and past its ends, the terminal
# pads' centres past the ends and their inset from the body's sides
RPPD_SIDE_UM       = 0.74
RPPD_END_UM        = 1.17
RPPD_TERMINAL_UM   = 0.24
RPPD_PAD_INSET_UM  = 0.07

# Half heights of a terminal's Metal3 pad and of a resistor bottom's strap
TERMINAL_HALF_UM   = 0.2
STRAP_HALF_UM      = 0.185


@dataclass(frozen=True)
class FilterFloorplan:
    """One slice in the south-east quadrant, in the slice's own frame (um)."""
    r1_width: float
    r2_width: float
    cap_width: float
    cap_length: float
    r1_length: float
    r2_length: float
    plate_x: float
    plate_y: float
    top_plate_x: float
    top_plate_y: float
    cap_x: float
    c1_y: float
    c2_y: float
    in_exit: float
    mid_exit: float
    riser_x: float
    r1_x: float
    r2_x: float
    r1_y: float
    r2_y: float
    in_y: float
    out_y: float
    r1_bottom: float
    r2_bottom: float
    riser_bottom: float
    strap_top: float
    strap_bottom: float
    edge: float

    @property
    def channel(self):
        return CHANNEL_Y_UM - WIRE_HALF_UM, CHANNEL_Y_UM + WIRE_HALF_UM

    def pin(self, name):
        """Pin box of phase 0 (x0, y0, x1, y1) on the east edge; later phases turn counter-clockwise."""
        if name == "IN":
            y0, y1 = self.channel
        elif name == "OUT":
            y0, y1 = self.out_y - WIRE_HALF_UM, self.out_y + WIRE_HALF_UM
        else:
            raise ValueError(f"the filter has no pin kind {name}")
        return self.edge - PIN_LENGTH_UM, y0, self.edge, y1


def filter_floorplan(r1_width, r2_width, cap_width, cap_length, r1_lengths, r2_lengths):
    """The outline of polyphase_filter.tcl for drawn sizes in um, lengths one per phase."""
    r1_width, r2_width = snap(r1_width), snap(r2_width)
    cap_width, cap_length = snap(cap_width), snap(cap_length)
    r1_length = max(snap(length) for length in r1_lengths)
    r2_length = max(snap(length) for length in r2_lengths)
    half_x = {"r1": r1_width / 2.0 + RPPD_SIDE_UM, "r2": r2_width / 2.0 + RPPD_SIDE_UM}

    # Capacitors
    plate_x = cap_width / 2.0 + PLATE_OVERHANG_UM
    plate_y = cap_length / 2.0 + PLATE_OVERHANG_UM
    top_plate_x = cap_width / 2.0 - TOP_PLATE_INSET_UM
    top_plate_y = cap_length / 2.0 - TOP_PLATE_INSET_UM
    cap_x = FILTER_CORNER_UM + plate_x
    c2_y = -FILTER_CORNER_UM - plate_y
    c1_y = c2_y - 2.0 * plate_y - CAP_GAP_UM

    # Columns, west to east
    riser_x = cap_x + plate_x + RISER_GAP_UM + STACK_HALF_UM
    r1_x = max(riser_x + STACK_HALF_UM + COLUMN_GAP_UM + half_x["r1"],
               -c2_y + WIRE_HALF_UM + COLUMN_GAP_UM + LINE_HALF_UM)
    r2_x = r1_x + half_x["r1"] + COLUMN_GAP_UM + half_x["r2"]

    # Resistor rows in the frame of the longest resistors
    half_y = {"r1": r1_length / 2.0 + RPPD_END_UM, "r2": r2_length / 2.0 + RPPD_END_UM}
    terminal = {"r1": r1_length / 2.0 + RPPD_TERMINAL_UM, "r2": r2_length / 2.0 + RPPD_TERMINAL_UM}
    r1_y = -FILTER_CORNER_UM - RESISTOR_DROP_UM - half_y["r1"]
    r2_y = -FILTER_CORNER_UM - RESISTOR_DROP_UM - half_y["r2"]
    r1_bottom = r1_y - terminal["r1"]
    r2_bottom = r2_y - terminal["r2"]
    riser_bottom = min(r1_bottom, r2_bottom, c1_y) - STACK_HALF_UM

    strap_top = c2_y + top_plate_y
    extent_x = r2_x + max(half_x["r2"], TOP_HALF_UM)
    extent_y = max(-c1_y + plate_y, 2.0 * half_y["r1"] + FILTER_CORNER_UM + RESISTOR_DROP_UM,
                   2.0 * half_y["r2"] + FILTER_CORNER_UM + RESISTOR_DROP_UM, -riser_bottom)
    edge = max(extent_x, extent_y) + FILTER_MARGIN_UM + FILTER_RING_UM + PSD_GROWTH_UM

    return FilterFloorplan(
        r1_width, r2_width, cap_width, cap_length, r1_length, r2_length,
        plate_x, plate_y, top_plate_x, top_plate_y, cap_x, c1_y, c2_y, -c1_y, -c2_y,
        riser_x, r1_x, r2_x, r1_y, r2_y, r1_y + terminal["r1"], r2_y + terminal["r2"],
        r1_bottom, r2_bottom, riser_bottom, strap_top, strap_top - 2.0 * TOP_HALF_UM, edge)


def filter_of(geometry):
    """Floorplan of a filter geometry, every phase alike."""
    return filter_floorplan(geometry.width_um, geometry.width_um, geometry.cap_side_um, geometry.cap_side_um,
                            [geometry.r1_length_um] * 4, [geometry.r2_length_um] * 4)


def filter_described(description):
    """Floorplan of the filter in a sizes.json description."""
    sizes = description["polyphase_filter"]
    lengths = sizes["resistor_lengths_um"]
    return filter_floorplan(sizes["resistor_width_um"], sizes["resistor_width_um"], sizes["cap_width_um"],
                            sizes["cap_length_um"], [lengths[f"R1_{phase}"] for phase in range(4)],
                            [lengths[f"R2_{phase}"] for phase in range(4)])


# ==============================================================================
# Ring mixer
# ==============================================================================
# Routing widths and gaps of ring_mixer.tcl
MIXER_RING_UM      = 0.8
TRACK_WIDTH_UM     = 2.0
TRACK_GAP_UM       = 0.6
BUS_WIDTH_UM       = 1.0
LINE_WIDTH_UM      = 0.4
DROP_WIDTH_UM      = 2.0
TOP_SPACE_UM       = 1.64
COLUMN_SPACE_UM    = 2.0
CENTRE_GAP_UM      = 2.0
LO_HALF_UM         = 1.0
BRIDGE_GAP_UM      = 0.6
MIXER_MARGIN_UM    = 1.0

# sg13_lv_nmos with its guard ring: gate pitch past the length, core past the
# fingers, and the ring's pSD past the core and the finger ends
GATE_PITCH_UM      = 0.38
CORE_END_UM        = 0.68
SWITCH_SIDE_UM     = 0.54
SWITCH_END_UM      = 0.77

# rppd bias resistor with its guard ring
BIAS_SIDE_UM       = 0.74
BIAS_END_UM        = 1.17
BIAS_TERMINAL_UM   = 0.28

# pSD gap between bias segments
SEGMENT_GAP_UM     = -0.36


@dataclass(frozen=True)
class MixerFloorplan:
    """ring_mixer.tcl's outline (um): the guard ring spans x0 to x1 and 0 to height."""
    fingers: int
    finger_width: float
    gate_length: float
    pitch: float
    core_width: float
    switch_half_x: float
    switch_half_y: float
    inner_x: float
    outer_x: float
    switch_y: float
    source_bus: float
    drain_bus: float
    bias_rail: float
    strip_end: float
    strip_width: float
    comb_start: float
    rails: dict
    x1: float
    height: float

    @property
    def x0(self):
        return -self.x1

    @property
    def width(self):
        return 2.0 * self.x1

    @property
    def bounding_box(self):
        """The GDS outline: pSD grows past the guard ring's diffusion on output."""
        return (self.x0 - PSD_GROWTH_UM, -PSD_GROWTH_UM, self.x1 + PSD_GROWTH_UM, self.height + PSD_GROWTH_UM)


def mixer_floorplan(switch_width, fingers, gate_length, cap_width, cap_length, bias_width, bias_length,
                    bias_segments):
    """The outline of ring_mixer.tcl for drawn sizes in um, each bias resistor in bias_segments."""
    finger_width = tcl_round(100.0 * switch_width / fingers) / 100.0
    pitch = gate_length + GATE_PITCH_UM

    # Source and drain strips: via coverage, comb split and Metal2 width
    if gate_length >= 0.42:
        cover = int(100.0 * (finger_width - 0.36) / (finger_width - 0.15))
        via_span = (finger_width - 0.15) * cover / 100.0
    else:
        via_span = finger_width - 0.36
    strip_end = via_span / 2.0 + 0.045
    strip_half = strip_end - 0.055
    comb_start = 0.1 if strip_half >= 0.35 else -strip_half
    strip_width = min(max(0.2, 0.16 / (2.0 * strip_end)), gate_length + 0.17)
    strip_width = math.ceil(strip_width * 100.0) / 100.0

    core_width = (fingers - 1) * pitch + gate_length + CORE_END_UM
    switch_half_x = core_width / 2.0 + SWITCH_SIDE_UM
    switch_half_y = finger_width / 2.0 + SWITCH_END_UM
    segment_length = snap(bias_length / bias_segments)
    bias_half_x = bias_width / 2.0 + BIAS_SIDE_UM
    bias_half_y = segment_length / 2.0 + BIAS_END_UM
    bias_terminal = segment_length / 2.0 + BIAS_TERMINAL_UM
    bias_span = 2.0 * bias_half_x + (bias_segments - 1) * (2.0 * bias_half_x + SEGMENT_GAP_UM)
    plate_x = cap_width / 2.0 + PLATE_OVERHANG_UM
    plate_y = cap_length / 2.0 + PLATE_OVERHANG_UM
    top_plate_y = cap_length / 2.0 - TOP_PLATE_INSET_UM

    # Columns
    switch_pitch = max(2.0 * switch_half_x + 1.0, bias_span + LINE_WIDTH_UM + 2.0)
    inner_x = CENTRE_GAP_UM / 2.0 + switch_half_x
    outer_x = inner_x + switch_pitch
    bias_offset = LINE_WIDTH_UM / 2.0 + 0.6 + bias_half_x
    column_x = COLUMN_SPACE_UM / 2.0 + plate_x
    row_gap = 2.0 * (max(LO_HALF_UM, TOP_HALF_UM) + TOP_SPACE_UM - plate_y + top_plate_y)

    # Heights, bottom up
    if_far = MIXER_RING_UM + MIXER_MARGIN_UM
    if_near = if_far + TRACK_WIDTH_UM + TRACK_GAP_UM
    source_bus = if_near + TRACK_WIDTH_UM + TRACK_GAP_UM
    switch_y = source_bus + BUS_WIDTH_UM + 0.3 + switch_half_y
    drain_bus = switch_y + switch_half_y + 0.3
    rf_near = drain_bus + BUS_WIDTH_UM + TRACK_GAP_UM
    rf_far = rf_near + TRACK_WIDTH_UM + TRACK_GAP_UM
    bias_rail = rf_far + TRACK_WIDTH_UM + TRACK_GAP_UM
    bias_y = bias_rail + BUS_WIDTH_UM / 2.0 + bias_terminal
    lower_stack = bias_y + bias_half_y + 2.0 * STACK_HALF_UM
    lower_cap_y = lower_stack + 2.0 * STACK_HALF_UM + plate_y
    lo_y = lower_cap_y + plate_y + row_gap / 2.0
    upper_cap_y = lo_y + row_gap / 2.0 + plate_y
    height = upper_cap_y + plate_y + MIXER_MARGIN_UM + MIXER_RING_UM

    if column_x + plate_x - (outer_x + STACK_HALF_UM + BRIDGE_GAP_UM) < 2.0 * LO_HALF_UM:
        raise FloorplanError(f"the outer gate stack at {outer_x:.2f} um leaves no room for the LO bridge")

    extent = max(outer_x + switch_half_x, outer_x + bias_offset - bias_half_x + bias_span, column_x + plate_x)
    x1 = extent + MIXER_MARGIN_UM + MIXER_RING_UM

    rails = {"IFP": (if_far, if_far + TRACK_WIDTH_UM),
             "IFN": (if_near, if_near + TRACK_WIDTH_UM),
             "RFP": (rf_near, rf_near + TRACK_WIDTH_UM),
             "RFN": (rf_far, rf_far + TRACK_WIDTH_UM),
             "VG":  (bias_rail, bias_rail + BUS_WIDTH_UM)}
    return MixerFloorplan(fingers, finger_width, gate_length, pitch, core_width, switch_half_x, switch_half_y,
                          inner_x, outer_x, switch_y, source_bus, drain_bus, bias_rail, strip_end, strip_width,
                          comb_start, rails, x1, height)


def mixer_of(switch_sizes, bias_segments=1):
    """Floorplan of a sized switch, its coupling capacitor and its bias resistor."""
    return mixer_floorplan(switch_sizes.width_um, switch_sizes.fingers, switch_sizes.length_um,
                           switch_sizes.coupling_side_um, switch_sizes.coupling_side_um, switch.BIAS_WIDTH_UM,
                           switch_sizes.bias_length_um, bias_segments)


def mixer_described(description):
    """Floorplan of the mixer in a sizes.json description."""
    sizes = description["ring_mixer"]
    return mixer_floorplan(sizes["switch_width_um"], sizes["switch_fingers"], sizes["switch_length_um"],
                           sizes["coupling_width_um"], sizes["coupling_length_um"], sizes["bias_width_um"],
                           sizes["bias_length_um"], sizes["bias_segments"])


# ==============================================================================
# Top cell
# ==============================================================================
# Floorplan widths and gaps of downconverter.tcl
TOP_RING_UM        = 0.8
MIN_GAP_UM         = 10.0
GAP_STEP_UM        = 0.5
SIDE_GAP_UM        = 1.5
LO_WIDTH_UM        = 2.0
MIM_KEEP_UM        = 1.6
BOX_SIDE_UM        = 150.0
SEARCH_SIDE_UM     = 600.0
CHANNEL_UM         = 4.0
FLOOR_GAP_UM       = 6.7

# IF routes: IN on Metal5 over a Metal4 strip after a Metal3 dip, OUT on
# Metal3 under a Metal4 cover, as half widths and steps.  A strip end beside
# a rail stub or under an RF rail keeps the wide-line space of M4.e.
IN_HALF_UM         = 0.6
IN_STRIP_UM        = 1.2
OUT_HALF_UM        = 0.5
OUT_COVER_UM       = 1.1
DIP_UM             = 4.2
ESCAPE_UM          = 2.0
CLEARANCE_UM       = 0.21
WIDE_SPACE_UM      = 0.24
TAP_REACH_UM       = 1.6
TOOTH_PITCH_UM     = 3.0
SPACING_UM         = 3.0
OUT_SIDE_UM        = 2.0
LEAD_MIN_UM        = 2.0
OUT_REACH_MAX_UM   = 4.0
TAP_STACK_UM       = 2.44
EXTRA_MIN_UM       = 0.01

# rppd return with its guard ring, past the body sideways
RETURN_SIDE_UM     = 0.74

# Outward directions, and the side of the mirrored filter for each pin
SIDES      = {(-1, 0): "west", (0, 1): "north", (1, 0): "east", (0, -1): "south"}
PIN_SIDES  = {"IN0": "west", "IN1": "north", "IN2": "east", "IN3": "south",
              "OUT0": "west", "OUT1": "north", "OUT2": "east", "OUT3": "south"}


# The tool's outline of the top cell against the built GDS
OUTLINE_TOLERANCE  = 0.03


def outline_error(estimate, drawn):
    """Larger relative error of the estimated width and height, (w, h) in um, against the drawn ones."""
    try:
        sides = [float(value) for value in (*estimate, *drawn)]
    except (TypeError, ValueError):
        sides = []
    if len(estimate) != 2 or len(sides) != 4 or not all(math.isfinite(side) and side > 0.0 for side in sides):
        raise FloorplanError(f"outlines {estimate!r} and {drawn!r} must each be two positive sides in um")
    (estimated_width, estimated_height), (drawn_width, drawn_height) = sides[:2], sides[2:]
    return max(abs(estimated_width / drawn_width - 1.0), abs(estimated_height / drawn_height - 1.0))


@dataclass(frozen=True)
class TopSizes:
    """What the top cell draws besides its mixers and filter (um)."""
    return_width: float
    return_length: float
    dummy_side: float
    q_swap: bool


@dataclass(frozen=True)
class TopRoutes:
    """Length of every IN and of every OUT route, the centre gap and the block (um)."""
    in_length_um: float
    out_length_um: float
    centre_gap_um: float
    width_um: float
    height_um: float

    @property
    def fits(self):
        return max(self.width_um, self.height_um) <= BOX_SIDE_UM


def path_length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def tooth_count(extra, reach):
    return 0 if extra < EXTRA_MIN_UM else int(math.ceil(extra / (2.0 * reach)))


def teeth_fit(points, index, extra, reach, lead_start, lead_end):
    """True where the teeth that add extra um fit on segment index of a path."""
    if reach <= 0.0:
        return extra < EXTRA_MIN_UM
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    count = tooth_count(extra, reach)
    return count == 0 or (2 * count - 1) * TOOTH_PITCH_UM + lead_start + lead_end <= abs(x1 - x0) + abs(y1 - y0)


def filter_pins(edge, boxes, filter_y):
    """Centre on the edge and outward direction of each pin of the filter placed mirrored at (0, filter_y).

    The boxes are phase 0's IN and OUT pins in the filter's own frame."""
    pins = {}
    for kind, (x0, y0, x1, y1) in zip(("IN", "OUT"), boxes):
        for phase in range(4):
            corners = [(x0, y0), (x1, y1)]
            for _ in range(phase):
                corners = [(-y, x) for x, y in corners]
            xs = sorted(-x for x, _ in corners)
            ys = sorted(y + filter_y for _, y in corners)
            centre_x, centre_y = sum(xs) / 2.0, sum(ys) / 2.0
            if abs(xs[1] - edge) < 1e-6:
                pin = (edge, centre_y, 1, 0)
            elif abs(xs[0] + edge) < 1e-6:
                pin = (-edge, centre_y, -1, 0)
            elif abs(ys[1] - (filter_y + edge)) < 1e-6:
                pin = (centre_x, filter_y + edge, 0, 1)
            elif abs(ys[0] - (filter_y - edge)) < 1e-6:
                pin = (centre_x, filter_y - edge, 0, -1)
            else:
                raise FloorplanError(f"filter pin {kind}{phase} does not end on the cell edge")
            name = f"{kind}{phase}"
            if SIDES[pin[2:]] != PIN_SIDES[name]:
                raise FloorplanError(f"{name} is not on the {PIN_SIDES[name]} side of the mirrored filter")
            pins[name] = pin
    return pins


# ------------------------------------------------------------------------------
# Routes for one centre gap
# ------------------------------------------------------------------------------
def in_routes(frame, gap):
    """IN paths from the dip end to the tap on the mixer rail."""
    rise, rail_y = frame["rise"], frame["rail_y"]
    inner = gap / 2.0
    outer = gap / 2.0 + frame["mixer_width"]
    low = max(frame["channel_y"] + SPACING_UM, rise["IN1"][1] + 2.0)
    base = low + SPACING_UM
    near, far = frame["q_rails"]
    routes = {}

    x, y = rise["IN0"]
    tap_x = -outer - TAP_REACH_UM
    routes["IN0"] = [(x, y), (tap_x, y), (tap_x, rail_y["IFP"])]

    x, y = rise["IN1"]
    tap_x = inner - TAP_REACH_UM
    west = -inner + TAP_REACH_UM + 2.0 * SPACING_UM + 1.0
    east = tap_x - SPACING_UM
    routes["IN1"] = [(x, y), (x, low), (west, low), (west, base), (east, base), (east, rail_y[near]),
                     (tap_x, rail_y[near])]

    x, y = rise["IN2"]
    tap_x = -inner + TAP_REACH_UM
    riser = tap_x + SPACING_UM
    channel_y = frame["channel_y"]
    routes["IN2"] = [(x, y), (x, channel_y), (riser, channel_y), (riser, rail_y["IFN"]), (tap_x, rail_y["IFN"])]

    x, y = rise["IN3"]
    tap_x = outer + TAP_REACH_UM
    routes["IN3"] = [(x, y), (tap_x, y), (tap_x, rail_y[far])]
    return routes


def in_teeth(frame, routes, out_reach):
    """Segment, reach and leads before and after the teeth of each IN route."""
    tap_end = SPACING_UM + TAP_STACK_UM

    # IN0 climbs the west side, clear of the OUT1 load beside the filter
    limit = -frame["half"] - 2.0 * ESCAPE_UM - 2.0 * frame["plate_x"] - SPACING_UM - IN_STRIP_UM
    top = frame["mixer_bottom"] - IN_STRIP_UM - SPACING_UM
    tap_x, rail = routes["IN0"][1][0], routes["IN0"][2][1]
    teeth = {"IN0": (1, limit - tap_x, SPACING_UM, rail - top)}

    # IN1 folds up into the centre gap under the RF rails
    base = routes["IN1"][3][1]
    teeth["IN1"] = (3, frame["gap_ceiling"] - base, SPACING_UM, SPACING_UM)

    # IN2 folds out east of its lane, above the OUT2 route and its teeth
    x = routes["IN2"][0][0]
    far_tap = routes["IN3"][1][0]
    above = OUT_SIDE_UM + out_reach + OUT_COVER_UM + IN_STRIP_UM + SPACING_UM + 2.4
    teeth["IN2"] = (0, far_tap - x - 2.0 * IN_STRIP_UM - SPACING_UM, above, SPACING_UM)

    # IN3 is the longest by design and takes no teeth
    teeth["IN3"] = (1, 0.0, SPACING_UM, tap_end)
    return teeth


def out_routes(frame, x0, x1):
    """OUT paths from the filter's edge to the stack under each feed."""
    half, feed = frame["half"], frame["feed"]
    routes = {}
    for name in ("OUT0", "OUT1", "OUT2", "OUT3"):
        x, y, nx, ny = frame["pins"][name]
        turn_x, turn_y = x + ESCAPE_UM * nx, y + ESCAPE_UM * ny
        points = [(x, y), (turn_x, turn_y)]
        if name == "OUT0":
            points += [(turn_x, turn_y - OUT_SIDE_UM), (x0 + feed, turn_y - OUT_SIDE_UM)]
        elif name == "OUT2":
            points += [(turn_x, turn_y + OUT_SIDE_UM), (x1 - feed, turn_y + OUT_SIDE_UM)]
        elif name == "OUT1":
            points += [(-half - 2.0 * OUT_SIDE_UM, turn_y)]
        else:
            points += [(half + 2.0 * OUT_SIDE_UM, turn_y)]
        routes[name] = points
    return routes


# ------------------------------------------------------------------------------
# Centre gap and route lengths
# ------------------------------------------------------------------------------
def route_plan(filter_plan, mixer_plan, top):
    """Centre gap and IF route lengths of downconverter.tcl for these cells."""
    rails = tuple(sorted(mixer_plan.rails.items()))
    return cell_routes(filter_plan.edge, (filter_plan.pin("IN"), filter_plan.pin("OUT")), mixer_plan.width,
                       mixer_plan.height, rails, top)


# The width search asks again for the same outlines, which mostly leave the
# filter's edge and pins where they were
@functools.lru_cache(maxsize=256)
def cell_routes(half, boxes, mixer_width, mixer_height, rails, top):
    if top.q_swap not in (0, 1):
        raise FloorplanError(f"q_swap must be 0 or 1, not {top.q_swap!r}")
    if min(top.return_width, top.return_length, top.dummy_side) <= 0.0:
        raise FloorplanError(f"returns {top.return_width} by {top.return_length} um and dummy side "
                             f"{top.dummy_side} um must all be positive")

    filter_y = half + FLOOR_GAP_UM
    filter_top = filter_y + half
    mixer_bottom = filter_top + CHANNEL_UM
    height = mixer_bottom + mixer_height
    plate_x = top.dummy_side / 2.0 + PLATE_OVERHANG_UM
    feed = MIM_KEEP_UM + top.dummy_side / 2.0
    return_half_x = top.return_width / 2.0 + RETURN_SIDE_UM

    # Side strips hold the DC returns, and outside the far routes' lanes the
    # stacks and feeds of the IF outputs
    strip = max(max(LO_WIDTH_UM, 2.0 * return_half_x) + 2.0 * SIDE_GAP_UM,
                TAP_REACH_UM + IN_STRIP_UM + CLEARANCE_UM + STACK_HALF_UM + feed - TOP_RING_UM)

    rails = {name: (mixer_bottom + y0, mixer_bottom + y1) for name, (y0, y1) in rails}
    pins = filter_pins(half, boxes, filter_y)
    rise = {name: (x + (DIP_UM + 0.5) * nx, y + (DIP_UM + 0.5) * ny)
            for name, (x, y, nx, ny) in pins.items() if name.startswith("IN")}
    if rise["IN3"][1] - IN_STRIP_UM < TOP_RING_UM / 2.0:
        raise FloorplanError("the bottom route's strip leaves the block")
    frame = {
        "half":          half,
        "pins":          pins,
        "rise":          rise,
        "feed":          feed,
        "plate_x":       plate_x,
        "mixer_width":   mixer_width,
        "mixer_bottom":  mixer_bottom,
        "rail_y":        {name: (y0 + y1) / 2.0 for name, (y0, y1) in rails.items()},
        "q_rails":       ("IFN", "IFP") if top.q_swap else ("IFP", "IFN"),
        "channel_y":     filter_top + CLEARANCE_UM + 1.0 + IN_STRIP_UM,
        "gap_ceiling":   min(rails["RFP"][0], rails["RFN"][0]) - WIDE_SPACE_UM - IN_STRIP_UM,
    }

    # The gap widens until every route's teeth fit.  The generator gives up
    # once the block leaves its box, but the search here runs on, so that a
    # plan at the edge of the range still gets its lengths and a block that
    # does not fit (TopRoutes.fits) is reported rather than refused.
    gap = MIN_GAP_UM
    while True:
        x1 = gap / 2.0 + mixer_width + strip + TOP_RING_UM
        outs = out_routes(frame, -x1, x1)
        out_edge = path_length(outs["OUT0"])
        out_target = max(out_edge, path_length(outs["OUT1"]) + LEAD_MIN_UM)
        out_extra = out_target - out_edge
        out_reach = 0.0 if out_extra < EXTRA_MIN_UM else min(out_extra / 2.0, OUT_REACH_MAX_UM)

        routes = in_routes(frame, gap)
        natural = {name: DIP_UM + path_length(points) for name, points in routes.items()}
        in_target = max(natural.values())
        teeth = in_teeth(frame, routes, out_reach)
        fits = all(teeth_fit(routes[name], index, in_target - natural[name], reach, lead_start, lead_end)
                   for name, (index, reach, lead_start, lead_end) in teeth.items())
        if out_extra >= EXTRA_MIN_UM and not teeth_fit(outs["OUT0"], 2, out_extra, out_reach, SPACING_UM,
                                                       SPACING_UM):
            fits = False
        if fits:
            return TopRoutes(in_target, out_target, gap, 2.0 * x1, height)
        gap += GAP_STEP_UM
        if 2.0 * x1 > SEARCH_SIDE_UM:
            raise FloorplanError(f"no centre gap fits the IF routes' teeth within {SEARCH_SIDE_UM:g} um")


# ------------------------------------------------------------------------------
# Bias resistors folded to fit the box
# ------------------------------------------------------------------------------
# A block taller than its box and narrower than it folds each bias resistor
# into series segments, which takes height out of the mixers for a little of
# their width.
SEGMENT_LEAST_UM   = 2.0


def folded_top(filter_plan, switch_sizes, top):
    """Bias segments, mixer outline and top-cell routes of a design.

    The fewest segments whose block fits the box, or else the count whose
    block has the shortest longer side, the fewer segments on a tie."""
    best = None
    segments = 1
    while segments == 1 or switch_sizes.bias_length_um / segments >= SEGMENT_LEAST_UM:
        try:
            mixer_plan = mixer_of(switch_sizes, segments)
            routes = route_plan(filter_plan, mixer_plan, top)
        except FloorplanError:
            if best is None:
                raise
            break
        if routes.fits:
            return segments, mixer_plan, routes
        if best is None or max(routes.width_um, routes.height_um) < max(best[2].width_um, best[2].height_um):
            best = (segments, mixer_plan, routes)
        segments += 1
    return best


def top_routes(design):
    """Route lengths and centre gap of a sized design's top cell."""
    return folded_top(filter_of(design.filter.geometry), design.switch, design.top)[2]


def bias_segments(design):
    """Segments of each bias resistor in a sized design's mixers."""
    return folded_top(filter_of(design.filter.geometry), design.switch, design.top)[0]


def top_described(description):
    """Route lengths and centre gap of the top cell for a sizes.json description."""
    try:
        top = description["downconverter"]
        dummy_width, dummy_length = top["dummy_width_um"], top["dummy_length_um"]
        sizes = TopSizes(top["return_width_um"], top["return_length_um"], dummy_width,
                         description["q_mixer_outputs"] == "swapped")
        filter_plan, mixer_plan = filter_described(description), mixer_described(description)
    except KeyError as error:
        raise FloorplanError(f"the sizes have no {error.args[0]}") from None
    if abs(dummy_width - dummy_length) > 1e-9:
        raise FloorplanError("the dummy loads must be square, so that they can turn")
    return route_plan(filter_plan, mixer_plan, sizes)
