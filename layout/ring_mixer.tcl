# ------------------------------------------------------------------------------
# ring_mixer.tcl    Magic layout generator for the ring mixer
# ------------------------------------------------------------------------------
drc off
units microns

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ==============================================================================
# Sizes
# ==============================================================================
read_sizes ring_mixer.tcl {switch_width switch_length switch_fingers
                           coupling_width coupling_length coupling_count bias_width bias_length
                           bias_segments}

proc refuse {message} {
    puts stderr "ring_mixer.tcl: $message"
    exit 1
}

# A coupling capacitor split over several squares is sized and netlisted, but
# this floorplan holds one square per gate, so such a plan is refused here.
if {$sizes::coupling_count != 1} {
    refuse "coupling_count $sizes::coupling_count is not drawn, one cap_cmim per gate only"
}

set value $sizes::bias_segments
if {![string is double -strict $value] || $value < 1 || $value != int($value)} {
    refuse "bias_segments must be a whole number of at least 1, not $value"
}

# Finger width is rounded to 10 nm, which stays well inside the 1% LVS tolerance.
set fingers       $sizes::switch_fingers
set finger_width  [expr {round(100.0 * $sizes::switch_width / $fingers) / 100.0}]
set gate_length   $sizes::switch_length
set cap_width     $sizes::coupling_width
set cap_length    $sizes::coupling_length
set bias_width    $sizes::bias_width
set bias_length   $sizes::bias_length

# Bias resistors are drawn as equal segments in series, each rounded to
# 10 nm.  Their sum stays within 5 nm a segment of the sized length, far
# inside the 1% LVS tolerance on length.
set segments       [expr {int($sizes::bias_segments)}]
set segment_length [expr {round(100.0 * $bias_length / $segments) / 100.0}]

# Routing widths and gaps
set ring_width    0.8
set track_width   2.0
set track_gap     0.6
set bus_width     1.0
set line_width    0.4
set drop_width    2.0
set stack_half    0.5
set top_half      0.82
set top_space     1.64
set bridge_gap    0.6
set column_gap    2.0
set centre_gap    2.0
set lo_half       1.0
set pin_length    2.0
set margin        1.0

# Neighbouring bias segments share one guard ring line, so that a fold adds
# little width.  Their cells are alike, so the shared ring's contacts land on
# one another.
set segment_gap   -0.36

# ==============================================================================
# Drawing helpers
# ==============================================================================
# Metal1 straps from the guard ring through a row of local rings
proc straps {centres half y width} {
    set edges [list $::inner_x0]
    foreach centre [lsort -real $centres] {
        lappend edges [expr {$centre - $half}] [expr {$centre + $half}]
    }
    lappend edges $::inner_x1
    foreach {a b} $edges {
        rect m1 [expr {$a - 0.1}] [expr {$y - $width / 2.0}] \
                [expr {$b + 0.1}] [expr {$y + $width / 2.0}]
    }
}

# ==============================================================================
# Device cells
# ==============================================================================
# From 0.42 um of gate length the generator's source and drain vias reach
# the gate strip (M2.b), so their coverage is cut back to the short-gate span.
if {$gate_length >= 0.42} {
    set via_cover [expr {int(100.0 * ($finger_width - 0.36) / ($finger_width - 0.15))}]
    set via_span  [expr {($finger_width - 0.15) * $via_cover / 100.0}]
} else {
    set via_cover 100
    set via_span  [expr {$finger_width - 0.36}]
}
device_cell ring_mixer_switch sg13_lv_nmos [list \
    w $finger_width l $gate_length nf $fingers \
    viasrc $via_cover viadrn $via_cover \
    guard 1 conn_gates 1 doports 0]

# Bias resistor segments stay straight, with bar 0 for CntB.h1.
device_cell ring_mixer_bias rppd [list \
    w $bias_width l $segment_length bar 0 guard 1 doports 0]

# A guard ring would turn the coupling capacitor into a cap_rfcmim.
device_cell ring_mixer_coupling cap_cmim [list \
    w $cap_width l $cap_length doports 0]

# ==============================================================================
# Device geometry
# ==============================================================================
# These follow the generators' rules (contact 0.16, diffusion surround 0.07,
# tap spacing 0.21, resistor end contact 0.28 from the body).  pSD reaches
# 0.18 past each guard ring's centre line.
set pitch         [expr {$gate_length + 0.38}]
set core_width    [expr {($fingers - 1) * $pitch + $gate_length + 0.68}]
set switch_half_x [expr {$core_width / 2.0 + 0.36 + 0.18}]
set switch_half_y [expr {$finger_width / 2.0 + 0.37 + 0.14 + 0.08 + 0.18}]
set gate_strip    [expr {$finger_width / 2.0 + 0.075}]
set strip_end     [expr {$via_span / 2.0 + 0.045}]
set strip_half    [expr {$strip_end - 0.055}]

# Drain vias take the upper half of each strip and source vias the lower
# half, which keeps the Metal3 combs from running side by side.  Fingers
# too short for that take vias along the whole strip.
set comb_start    [expr {$strip_half >= 0.35 ? 0.1 : -$strip_half}]

# Short fingers leave the source and drain strips under the Metal2 area
# rule (M2.d), so they are widened as far as the strip spacing allows.
set strip_width   [expr {min(max(0.2, 0.16 / (2.0 * $strip_end)), $gate_length + 0.17)}]
set strip_width   [expr {ceil($strip_width * 100.0) / 100.0}]

set bias_half_x   [expr {$bias_width / 2.0 + 0.56 + 0.18}]
set bias_half_y   [expr {$segment_length / 2.0 + 0.99 + 0.18}]
set bias_terminal [expr {$segment_length / 2.0 + 0.28}]
set bias_pad      [expr {$bias_width / 2.0 - 0.07}]
set segment_pitch [expr {2.0 * $bias_half_x + $segment_gap}]
set bias_span     [expr {2.0 * $bias_half_x + ($segments - 1) * $segment_pitch}]

set plate_x       [expr {$cap_width / 2.0 + 0.6}]
set plate_y       [expr {$cap_length / 2.0 + 0.6}]
set top_plate_x   [expr {$cap_width / 2.0 - 0.2}]
set top_plate_y   [expr {$cap_length / 2.0 - 0.2}]

# ==============================================================================
# Floorplan
# ==============================================================================
# The left half carries LOP (M1 inner, M2 outer) and the right half mirrors
# it with LON (M3 inner, M4 outer).  Inner switches take the lower
# capacitors, and the outer gate lines pass under them to the row gap.
# The LO pin's TopMetal1 pad and the outer gate's TopMetal1 pad share the
# row gap, which keeps them top_space clear of both gates' top plates.
# Each bias resistor's segments stand in a row outward of its gate line,
# the first one nearest the line.
set switch_pitch  [expr {max(2.0 * $switch_half_x + 1.0, \
                             $bias_span + $line_width + 2.0)}]
set inner_x       [expr {$centre_gap / 2.0 + $switch_half_x}]
set outer_x       [expr {$inner_x + $switch_pitch}]
set bias_offset   [expr {$line_width / 2.0 + 0.6 + $bias_half_x}]
set column_x      [expr {$column_gap / 2.0 + $plate_x}]
set row_gap       [expr {2.0 * (max($lo_half, $top_half) + $top_space - $plate_y + $top_plate_y)}]

# Heights, bottom up
set if_far        [expr {$ring_width + $margin}]
set if_near       [expr {$if_far + $track_width + $track_gap}]
set source_bus    [expr {$if_near + $track_width + $track_gap}]
set switch_y      [expr {$source_bus + $bus_width + 0.3 + $switch_half_y}]
set drain_bus     [expr {$switch_y + $switch_half_y + 0.3}]
set rf_near       [expr {$drain_bus + $bus_width + $track_gap}]
set rf_far        [expr {$rf_near + $track_width + $track_gap}]
set bias_rail     [expr {$rf_far + $track_width + $track_gap}]
set bias_y        [expr {$bias_rail + $bus_width / 2.0 + $bias_terminal}]
set lower_stack   [expr {$bias_y + $bias_half_y + 2.0 * $stack_half}]
set lower_cap_y   [expr {$lower_stack + 2.0 * $stack_half + $plate_y}]
set lo_y          [expr {$lower_cap_y + $plate_y + $row_gap / 2.0}]
set upper_stack   $lo_y
set upper_cap_y   [expr {$lo_y + $row_gap / 2.0 + $plate_y}]
set height        [expr {$upper_cap_y + $plate_y + $margin + $ring_width}]

set extent        [expr {max($outer_x + $switch_half_x, \
                             $outer_x + $bias_offset - $bias_half_x + $bias_span, \
                             $column_x + $plate_x)}]
set x1            [expr {$extent + $margin + $ring_width}]
set x0            [expr {-$x1}]
set inner_x0      [expr {$x0 + $ring_width}]
set inner_x1      [expr {$x1 - $ring_width}]

# The LO bridge spans the row gap from the column's outer edge in to the
# outer gate's stack, so that stack must rise well inside the column.
set bridge_x0     [expr {$outer_x + $stack_half + $bridge_gap}]
set bridge_x1     [expr {$column_x + $plate_x}]
if {$bridge_x1 - $bridge_x0 < 2.0 * $lo_half} {
    refuse "the outer gate stack at $outer_x um leaves no room for the LO bridge"
}

# Switches: name, side, centre, drain, source, capacitor row
set switches [list \
    M1 -1 $inner_x RFP IFP lower \
    M2 -1 $outer_x RFN IFN upper \
    M3  1 $inner_x RFP IFN lower \
    M4  1 $outer_x RFN IFP upper]

array set track_y [list \
    RFP $rf_near RFN $rf_far \
    IFN $if_near IFP $if_far]

# ==============================================================================
# Top cell
# ==============================================================================
cellname create ring_mixer
load ring_mixer

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Segment centres of each switch's bias resistor, from its gate end
proc segment_centres {x side} {
    set centres {}
    for {set k 0} {$k < $::segments} {incr k} {
        lappend centres [expr {$x + $side * ($::bias_offset + $k * $::segment_pitch)}]
    }
    return $centres
}

set switch_centres {}
set bias_centres {}
foreach {name side offset drain source row} $switches {
    set x [expr {$side * $offset}]
    place ring_mixer_switch $x $switch_y [expr {$side > 0 ? "h" : "0"}]

    # A one-finger device keeps a second gate contact below its finger, whose
    # 0.51 by 0.29 um Metal2 pad is under the area rule (M2.d), so the pad
    # is grown 0.1 um downward, away from the source strips.
    if {$fingers == 1} {
        set pad_top [expr {$switch_y - $gate_strip}]
        rect m2 [expr {$x - 0.255}] [expr {$pad_top - 0.39}] [expr {$x + 0.255}] [expr {$pad_top - 0.1}]
    }
    foreach bias_x [segment_centres $x $side] {
        place ring_mixer_bias $bias_x $bias_y
        lappend bias_centres $bias_x
    }
    lappend switch_centres $x
}
# Each coupling capacitor's bottom plate sits on the LO side, so its
# substrate capacitance is driven by the LO source instead of loading the gate.
foreach side {-1 1} {
    place ring_mixer_coupling [expr {$side * $column_x}] $lower_cap_y
    place ring_mixer_coupling [expr {$side * $column_x}] $upper_cap_y
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
guard_ring $x0 0 $x1 $height $ring_width

straps $switch_centres [expr {$switch_half_x - 0.1}] $switch_y 1.0
straps $bias_centres   [expr {$bias_half_x - 0.1}]   $bias_y   0.6

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
foreach net {RFP RFN IFP IFN} {
    rect m4 $x0 $track_y($net) $x1 [expr {$track_y($net) + $track_width}]
}
rect m3 $x0 $bias_rail $x1 [expr {$bias_rail + $bus_width}]

# ------------------------------------------------------------------------------
# Switch combs, buses and drops
# ------------------------------------------------------------------------------
set drain_top  [expr {$drain_bus + $bus_width}]
set source_top [expr {$source_bus + $bus_width}]
foreach {name side offset drain source row} $switches {
    set x [expr {$side * $offset}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set column [expr {$x + $side * ($i - $fingers / 2.0) * $pitch}]
        if {$i % 2 == 0} { lappend drains $column } else { lappend sources $column }
    }

    if {$strip_width > 0.2} {
        foreach column [concat $drains $sources] {
            rect m2 [expr {$column - $strip_width / 2.0}] [expr {$switch_y - $strip_end}] \
                    [expr {$column + $strip_width / 2.0}] [expr {$switch_y + $strip_end}]
        }
    }

    # Drain combs rise to the drain bus, source combs fall to the source bus
    foreach column $drains {
        rect via2 [expr {$column - 0.1}] [expr {$switch_y + $comb_start}] \
                  [expr {$column + 0.1}] [expr {$switch_y + $strip_half}]
        rect m3   [expr {$column - 0.1}] [expr {$switch_y + $comb_start - 0.06}] \
                  [expr {$column + 0.1}] $drain_top
    }
    foreach column $sources {
        rect via2 [expr {$column - 0.1}] [expr {$switch_y - $strip_half}] \
                  [expr {$column + 0.1}] [expr {$switch_y - $comb_start}]
        rect m3   [expr {$column - 0.1}] $source_bus \
                  [expr {$column + 0.1}] [expr {$switch_y - $comb_start + 0.06}]
    }
    set columns [concat $drains $sources]
    set low  [expr {[tcl::mathfunc::min {*}$columns] - 0.1}]
    set high [expr {[tcl::mathfunc::max {*}$columns] + 0.1}]
    rect m3 $low $drain_bus  $high $drain_top
    rect m3 $low $source_bus $high $source_top

    # Drops to the RF and IF tracks
    set drop [expr {min($drop_width, $high - $low) / 2.0}]
    set rf_top [expr {$track_y($drain) + $track_width}]
    set if_top [expr {$track_y($source) + $track_width}]
    rect m3   [expr {$x - $drop}] $drain_bus [expr {$x + $drop}] $rf_top
    rect via3 [expr {$x - $drop + 0.1}] [expr {$track_y($drain) + 0.1}] \
              [expr {$x + $drop - 0.1}] [expr {$rf_top - 0.1}]
    rect m3   [expr {$x - $drop}] $track_y($source) [expr {$x + $drop}] $source_top
    rect via3 [expr {$x - $drop + 0.1}] [expr {$track_y($source) + 0.1}] \
              [expr {$x + $drop - 0.1}] [expr {$if_top - 0.1}]
}

# ------------------------------------------------------------------------------
# Gate lines, bias resistors and top plates
# ------------------------------------------------------------------------------
foreach {name side offset drain source row} $switches {
    set x [expr {$side * $offset}]
    if {$row eq "lower"} {
        set stack_y $lower_stack
        set cap_y   $lower_cap_y
    } else {
        set stack_y $upper_stack
        set cap_y   $upper_cap_y
    }

    # Gate line, up its stack to TopMetal1
    rect m2 [expr {$x - $line_width / 2.0}] [expr {$switch_y + $gate_strip}] \
            [expr {$x + $line_width / 2.0}] $stack_y
    stack $x $stack_y $stack_half
    top_via $x $stack_y $top_half

    # Top plate tab, bent where the line misses the plate
    set plate_x0 [expr {$side * $column_x - $top_plate_x + $top_half}]
    set plate_x1 [expr {$side * $column_x + $top_plate_x - $top_half}]
    set tab_x    [expr {min(max($x, $plate_x0), $plate_x1)}]
    rect m6 [expr {min($x, $tab_x) - $top_half}] [expr {$stack_y - $top_half}] \
            [expr {max($x, $tab_x) + $top_half}] [expr {$stack_y + $top_half}]
    rect m6 [expr {$tab_x - $top_half}] [expr {$stack_y - $top_half}] \
            [expr {$tab_x + $top_half}] [expr {$cap_y - $top_plate_y + 1.0}]

    # Bias resistor, gate end up on the first segment and VG end on the last
    set centres  [segment_centres $x $side]
    set bias_x   [lindex $centres 0]
    set top_y    [expr {$bias_y + $bias_terminal}]
    set bottom_y [expr {$bias_y - $bias_terminal}]
    rect m2   [expr {min($x, $bias_x) - $bias_pad}] [expr {$top_y - 0.185}] \
              [expr {max($x, $bias_x) + $bias_pad}] [expr {$top_y + 0.185}]

    # Segment links, at the bottom after even segments and at the top after odd ones
    for {set k 0} {$k < $segments - 1} {incr k} {
        set link_y [expr {$k % 2 ? $top_y : $bottom_y}]
        set near   [lindex $centres $k]
        set far    [lindex $centres [expr {$k + 1}]]
        rect m2 [expr {min($near, $far) - $bias_pad}] [expr {$link_y - 0.185}] \
                [expr {max($near, $far) + $bias_pad}] [expr {$link_y + 0.185}]
    }

    # An even count leaves the VG end at the top, so a Metal3 riser over the
    # last segment takes it down to the rail.
    set last_x [lindex $centres end]
    set vg_y   [expr {$segments % 2 ? $bottom_y : $top_y}]
    rect m2   [expr {$last_x - 0.2}] [expr {$vg_y - 0.2}] \
              [expr {$last_x + 0.2}] [expr {$vg_y + 0.2}]
    rect via2 [expr {$last_x - 0.1}] [expr {$vg_y - 0.1}] \
              [expr {$last_x + 0.1}] [expr {$vg_y + 0.1}]
    if {$segments % 2 == 0} {
        rect m3 [expr {$last_x - 0.2}] $bias_rail [expr {$last_x + 0.2}] [expr {$vg_y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# LO bottom plates
# ------------------------------------------------------------------------------
# Each column's bottom plates are bridged on Metal5 across the row gap, where
# the LO line enters from its own edge and rises to the TopMetal1 pin.
foreach side {-1 1} edge [list $x0 $x1] {
    set near   [expr {$side * $bridge_x0}]
    set far    [expr {$side * $bridge_x1}]
    set pin_x  [expr {$edge - $side * $pin_length / 2.0}]
    rect m5 [expr {min($near, $far)}] [expr {$lo_y - $row_gap / 2.0 - 0.5}] \
            [expr {max($near, $far)}] [expr {$lo_y + $row_gap / 2.0 + 0.5}]
    rect m5 [expr {min($edge, $far)}] [expr {$lo_y - $lo_half}] \
            [expr {max($edge, $far)}] [expr {$lo_y + $lo_half}]
    rect m6 [expr {$pin_x - $pin_length / 2.0}] [expr {$lo_y - $lo_half}] \
            [expr {$pin_x + $pin_length / 2.0}] [expr {$lo_y + $lo_half}]
    top_via $pin_x $lo_y $top_half
}

# ==============================================================================
# Pins
# ==============================================================================
set left  [expr {$x0 + $pin_length}]
set right [expr {$x1 - $pin_length}]
pin RFP 1 m4 $x0    $rf_near                  $left [expr {$rf_near + $track_width}]
pin RFN 2 m4 $right $rf_far                   $x1   [expr {$rf_far + $track_width}]
pin LOP 3 m6 $x0    [expr {$lo_y - $lo_half}] $left [expr {$lo_y + $lo_half}]
pin LON 4 m6 $right [expr {$lo_y - $lo_half}] $x1   [expr {$lo_y + $lo_half}]
pin IFP 5 m4 $x0    $if_far                   $left [expr {$if_far + $track_width}]
pin IFN 6 m4 $right $if_near                  $x1   [expr {$if_near + $track_width}]
pin VG  7 m3 $x0    $bias_rail                $left [expr {$bias_rail + $bus_width}]
pin VSS 8 m1 $x0    0                         $left $ring_width

# ==============================================================================
# Output
# ==============================================================================
puts [format "ring_mixer: %.2f um x %.2f um, bias resistors in %d segments" \
    [expr {$x1 - $x0}] $height $segments]
write_output
quit -noprompt
