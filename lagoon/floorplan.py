# ------------------------------------------------------------------------------
# floorplan.py    Cell outlines as the layout generators draw them
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from . import switch

# ==============================================================================
# Rounding
# ==============================================================================
# pSD grows past a guard ring's diffusion when Magic writes the GDS
PSD_GROWTH_UM  = 0.03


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
    r1_y = -FILTER_CORNER_UM - half_y["r1"]
    r2_y = -FILTER_CORNER_UM - half_y["r2"]
    r1_bottom = r1_y - terminal["r1"]
    r2_bottom = r2_y - terminal["r2"]
    riser_bottom = min(r1_bottom, r2_bottom, c1_y) - STACK_HALF_UM

    strap_top = c2_y + top_plate_y
    extent_x = r2_x + max(half_x["r2"], TOP_HALF_UM)
    extent_y = max(-c1_y + plate_y, 2.0 * half_y["r1"] + FILTER_CORNER_UM,
                   2.0 * half_y["r2"] + FILTER_CORNER_UM, -riser_bottom)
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


def mixer_floorplan(switch_width, fingers, gate_length, cap_width, cap_length, bias_width, bias_length):
    """The outline of ring_mixer.tcl for drawn sizes in um."""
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
    bias_half_x = bias_width / 2.0 + BIAS_SIDE_UM
    bias_half_y = bias_length / 2.0 + BIAS_END_UM
    bias_terminal = bias_length / 2.0 + BIAS_TERMINAL_UM
    plate_x = cap_width / 2.0 + PLATE_OVERHANG_UM
    plate_y = cap_length / 2.0 + PLATE_OVERHANG_UM
    top_plate_y = cap_length / 2.0 - TOP_PLATE_INSET_UM

    # Columns
    switch_pitch = max(2.0 * switch_half_x + 1.0, 2.0 * bias_half_x + LINE_WIDTH_UM + 2.0)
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

    extent = max(outer_x + switch_half_x, outer_x + bias_offset + bias_half_x, column_x + plate_x)
    x1 = extent + MIXER_MARGIN_UM + MIXER_RING_UM

    rails = {"IFP": (if_far, if_far + TRACK_WIDTH_UM),
             "IFN": (if_near, if_near + TRACK_WIDTH_UM),
             "RFP": (rf_near, rf_near + TRACK_WIDTH_UM),
             "RFN": (rf_far, rf_far + TRACK_WIDTH_UM),
             "VG":  (bias_rail, bias_rail + BUS_WIDTH_UM)}
    return MixerFloorplan(fingers, finger_width, gate_length, pitch, core_width, switch_half_x, switch_half_y,
                          inner_x, outer_x, switch_y, source_bus, drain_bus, bias_rail, strip_end, strip_width,
                          comb_start, rails, x1, height)


def mixer_of(switch_sizes):
    """Floorplan of a sized switch, its coupling capacitor and its bias resistor."""
    return mixer_floorplan(switch_sizes.width_um, switch_sizes.fingers, switch_sizes.length_um,
                           switch_sizes.coupling_side_um, switch_sizes.coupling_side_um, switch.BIAS_WIDTH_UM,
                           switch_sizes.bias_length_um)


def mixer_described(description):
    """Floorplan of the mixer in a sizes.json description."""
    sizes = description["ring_mixer"]
    return mixer_floorplan(sizes["switch_width_um"], sizes["switch_fingers"], sizes["switch_length_um"],
                           sizes["coupling_width_um"], sizes["coupling_length_um"], sizes["bias_width_um"],
                           sizes["bias_length_um"])
