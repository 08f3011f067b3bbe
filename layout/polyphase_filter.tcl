# ------------------------------------------------------------------------------
# polyphase_filter.tcl    Magic layout generator for the polyphase filter
# ------------------------------------------------------------------------------
drc off
units microns

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ==============================================================================
# Sizes
# ==============================================================================
set phases {0 1 2 3}
set size_names {filter_r1_width filter_r2_width filter_cap_width filter_cap_length}
foreach stage {r1 r2} {
    foreach phase $phases {
        lappend size_names filter_${stage}_length_$phase
    }
}
read_sizes polyphase_filter.tcl $size_names

# Device sizes are rounded to 10 nm so that every half size stays on the
# 5 nm grid.  That is at most 1% at the narrowest resistor.
proc snap {value} {
    return [expr {round(100.0 * $value) / 100.0}]
}
set r1_width      [snap $sizes::filter_r1_width]
set r2_width      [snap $sizes::filter_r2_width]
set cap_width     [snap $sizes::filter_cap_width]
set cap_length    [snap $sizes::filter_cap_length]
foreach phase $phases {
    lappend r1_lengths [snap [set sizes::filter_r1_length_$phase]]
    lappend r2_lengths [snap [set sizes::filter_r2_length_$phase]]
}

# Routing widths and gaps
set ring_width    0.8
set margin        1.0
set corner        2.5
set resistor_drop 4.0
set entry_x       1.0
set channel_y    -1.0
set wire_half     0.5
set line_half     0.3
set stack_half    0.5
set top_half      0.82
set cap_gap       1.0
set riser_gap     1.0
set column_gap    1.0
set strap_width   0.6
set pin_length    2.0
set cover_half    1.1
set cover_space   0.21
set shield_margin 0.8

# ==============================================================================
# Drawing helpers
# ==============================================================================
# Metal3, Metal4 or Metal5 up to a TopMetal1 pad.  TopVia1 is one fixed
# 0.42 um cut, which Magic centres in the 0.62 um via5 area.
proc top_stack {x y bottom} {
    stack $x $y $::stack_half $bottom 5
    rect m6   [expr {$x - $::top_half}] [expr {$y - $::top_half}] \
              [expr {$x + $::top_half}] [expr {$y + $::top_half}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Via2 across a resistor terminal pad, with 0.05 um of Metal2 and Metal3
# round the cut area (M2.c1, M3.c1).  The pad of a 0.5 um resistor is under
# the Metal2 area rule (M2.d), so it is grown to 0.4 um square.
proc terminal_via {x y width} {
    set half [expr {$width / 2.0 - 0.07}]
    set grown [expr {max($half, 0.2)}]
    rect m2   [expr {$x - $grown}] [expr {$y - 0.2}] [expr {$x + $grown}] [expr {$y + 0.2}]
    rect m3   [expr {$x - $half}]  [expr {$y - 0.2}] [expr {$x + $half}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - $half + 0.05}] [expr {$y - 0.1}] [expr {$x + $half - 0.05}] [expr {$y + 0.1}]
}

# A box turned by quarter turns counter-clockwise about the origin
proc turned {turns x0 y0 x1 y1} {
    for {set i 0} {$i < $turns} {incr i} {
        lassign [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] x0 y0 x1 y1
    }
    return [list $x0 $y0 $x1 $y1]
}

# One cell name per distinct value of a list.  The value that most entries
# share keeps the plain name, and any other takes the index of its first
# entry as a suffix.  lsort is a stable merge sort, so a tie goes to the
# value that comes first.
proc variant_names {base values} {
    set counts [dict create]
    foreach value $values {
        dict incr counts $value
    }
    set ranked {}
    dict for {value count} $counts {
        lappend ranked [list $value $count]
    }
    set names [dict create]
    foreach pair [lsort -integer -decreasing -index 1 $ranked] {
        set value [lindex $pair 0]
        if {[dict size $names] == 0} {
            dict set names $value $base
        } else {
            dict set names $value ${base}_[lsearch -exact $values $value]
        }
    }
    return $names
}

# ==============================================================================
# Device cells
# ==============================================================================
# Resistors stay straight, with bar 0 for CntB.h1.  Each stage has one
# cell per distinct length.
set r1_cells [variant_names polyphase_filter_r1 $r1_lengths]
set r2_cells [variant_names polyphase_filter_r2 $r2_lengths]
foreach {cells width} [list $r1_cells $r1_width $r2_cells $r2_width] {
    dict for {length cell} $cells {
        device_cell $cell rppd [list w $width l $length bar 0 guard 1 doports 0]
    }
}

# A guard ring would turn the capacitor into a cap_rfcmim.
device_cell polyphase_filter_cap cap_cmim [list \
    w $cap_width l $cap_length doports 0]

# ==============================================================================
# Device geometry
# ==============================================================================
# These follow the generators' outlines: pSD reaches 0.74 um past the
# resistor body sideways and 1.17 um past its ends, with the Metal2
# terminal pads centred 0.24 um past the ends.  The bottom plate reaches
# 0.6 um past the MIM and the top plate stops 0.2 um inside it.
foreach {name width} [list r1 $r1_width r2 $r2_width] {
    set half_x($name)   [expr {$width / 2.0 + 0.74}]
    set ring_x($name)   [expr {$width / 2.0 + 0.54}]
    set pad_x($name)    [expr {$width / 2.0 - 0.07}]
}
set plate_x       [expr {$cap_width / 2.0 + 0.6}]
set plate_y       [expr {$cap_length / 2.0 + 0.6}]
set top_plate_x   [expr {$cap_width / 2.0 - 0.2}]
set top_plate_y   [expr {$cap_length / 2.0 - 0.2}]

# ==============================================================================
# Floorplan
# ==============================================================================
# One slice is drawn in the south-east quadrant with its pins on the east
# edge.  IN and MID leave it through the north edge (the positive x axis).
# The next slice is drawn alike and turned by 90 degrees, so they enter it
# through its west edge (the negative y axis) at the same distance from
# the centre.  That distance is the height of the capacitor each one feeds
# there, C1 for IN and C2 for MID.
set cap_x         [expr {$corner + $plate_x}]
set c2_y          [expr {-$corner - $plate_y}]
set c1_y          [expr {$c2_y - 2.0 * $plate_y - $cap_gap}]
set mid_exit      [expr {-$c2_y}]
set in_exit       [expr {-$c1_y}]
set channel_low   [expr {$channel_y - $wire_half}]
set channel_high  [expr {$channel_y + $wire_half}]

# Columns, west to east
set riser_x       [expr {$cap_x + $plate_x + $riser_gap + $stack_half}]
# The IN drop at R1 stays clear of the MID run along the channel, which
# reaches past the riser where the capacitor is taller than wide.
set r1_x          [expr {max($riser_x + $stack_half + $column_gap + $half_x(r1), \
                             $mid_exit + $wire_half + $column_gap + $line_half)}]
set r2_x          [expr {$r1_x + $half_x(r1) + $column_gap + $half_x(r2)}]

# Resistor tops line up under the channel, so IN and OUT leave every slice
# at the same height and only the resistor bottoms follow the lengths.  They
# stand resistor_drop below the channel, to keep the OUT terminal and its
# stack away from the IN channel.
proc resistor_rows {r1_length r2_length} {
    global corner resistor_drop c1_y stack_half half_y terminal
    global r1_y r2_y in_y out_y r1_bottom r2_bottom riser_bottom
    foreach {name length} [list r1 $r1_length r2 $r2_length] {
        set half_y($name)   [expr {$length / 2.0 + 1.17}]
        set terminal($name) [expr {$length / 2.0 + 0.24}]
    }
    set r1_y          [expr {-$corner - $resistor_drop - $half_y(r1)}]
    set r2_y          [expr {-$corner - $resistor_drop - $half_y(r2)}]
    set in_y          [expr {$r1_y + $terminal(r1)}]
    set out_y         [expr {$r2_y + $terminal(r2)}]
    set r1_bottom     [expr {$r1_y - $terminal(r1)}]
    set r2_bottom     [expr {$r2_y - $terminal(r2)}]
    set riser_bottom  [expr {min($r1_bottom, $r2_bottom, $c1_y) - $stack_half}]
}

# Every slice is drawn in the frame of the longest resistors of any phase,
# so the cell stays square and the slices still meet at their edges.
resistor_rows [tcl::mathfunc::max {*}$r1_lengths] [tcl::mathfunc::max {*}$r2_lengths]

# The OUT strap keeps to the top plate's height where it leaves C2 (MIM.e).
set strap_top     [expr {$c2_y + $top_plate_y}]
set strap_bottom  [expr {$strap_top - 2.0 * $top_half}]

set extent_x      [expr {$r2_x + max($half_x(r2), $top_half)}]
set extent_y      [expr {max(-$c1_y + $plate_y, $half_y(r1) * 2.0 + $corner + $resistor_drop, \
                             $half_y(r2) * 2.0 + $corner + $resistor_drop, -$riser_bottom)}]

# pSD grows 0.03 um past the ring's diffusion on output, so the ring is
# drawn that far inside the edge and the pins end on the bounding box.
set edge          [expr {max($extent_x, $extent_y) + $margin + $ring_width + 0.03}]
set ring_edge     [expr {$edge - 0.03}]
set inner_edge    [expr {$ring_edge - $ring_width}]

# ==============================================================================
# Slice
# ==============================================================================
# Phases with the same pair of lengths share one slice cell
foreach r1_length $r1_lengths r2_length $r2_lengths {
    lappend slice_lengths [list $r1_length $r2_length]
}
set slice_cells [variant_names polyphase_filter_slice $slice_lengths]

dict for {lengths cell} $slice_cells {
    lassign $lengths r1_length r2_length
    resistor_rows $r1_length $r2_length
    cellname create $cell
    load $cell

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    place polyphase_filter_cap $cap_x $c2_y
    place polyphase_filter_cap $cap_x $c1_y
    place [dict get $r1_cells $r1_length] $r1_x $r1_y
    place [dict get $r2_cells $r2_length] $r2_x $r2_y

    # --------------------------------------------------------------------------
    # Entries from the previous slice
    # --------------------------------------------------------------------------
    # IN of the previous phase on Metal4 to the C1 bottom plate, MID on Metal3
    # to the C2 bottom plate
    foreach {layer y} [list 4 $c1_y 3 $c2_y] {
        rect m$layer 0 [expr {$y - $wire_half}] [expr {$entry_x + $stack_half}] [expr {$y + $wire_half}]
        stack $entry_x $y $stack_half $layer 5
        rect m5 [expr {$entry_x - $stack_half}] [expr {$y - $stack_half}] \
                [expr {$cap_x - $plate_x + 1.0}] [expr {$y + $stack_half}]
    }

    # --------------------------------------------------------------------------
    # IN: Metal4 along the channel from the pin to R1 and the exit
    # --------------------------------------------------------------------------
    rect m4 [expr {min($in_exit, $r1_x) - $wire_half}] $channel_low $edge $channel_high
    rect m4 [expr {$in_exit - $wire_half}] $channel_low [expr {$in_exit + $wire_half}] 0

    terminal_via $r1_x $in_y $r1_width
    rect m3   [expr {$r1_x - $line_half}] [expr {$in_y - 0.2}] [expr {$r1_x + $line_half}] $channel_high
    rect via3 [expr {$r1_x - $line_half + 0.1}] [expr {$channel_low + 0.1}] \
              [expr {$r1_x + $line_half - 0.1}] [expr {$channel_high - 0.1}]

    # --------------------------------------------------------------------------
    # MID: resistor bottoms, C1 top plate, riser and exit on Metal3
    # --------------------------------------------------------------------------
    foreach {name x y} [list r1 $r1_x $r1_bottom r2 $r2_x $r2_bottom] {
        rect m2   [expr {$riser_x - $line_half}] [expr {$y - 0.185}] \
                  [expr {$x + $pad_x($name)}] [expr {$y + 0.185}]
        rect via2 [expr {$riser_x - 0.1}] [expr {$y - 0.1}] [expr {$riser_x + 0.1}] [expr {$y + 0.1}]
    }

    # Resistor bottoms less than a strap and a Metal2 space apart (M2.b)
    # have their straps joined up to R1 and one Via2 area across both.
    # Both are MID.  This happens where one resistor of a phase is long.
    set low  [expr {min($r1_bottom, $r2_bottom)}]
    set high [expr {max($r1_bottom, $r2_bottom)}]
    if {$high - $low < 0.37 + 0.21} {
        rect m2   [expr {$riser_x - $line_half}] [expr {$low - 0.185}] \
                  [expr {$r1_x + $pad_x(r1)}] [expr {$high + 0.185}]
        rect via2 [expr {$riser_x - 0.1}] [expr {$low - 0.1}] [expr {$riser_x + 0.1}] [expr {$high + 0.1}]
    }
    rect m3 [expr {$riser_x - $line_half}] $riser_bottom [expr {$riser_x + $line_half}] $channel_high
    rect m3 [expr {min($mid_exit - $wire_half, $riser_x - $line_half)}] $channel_low \
            [expr {max($mid_exit + $wire_half, $riser_x + $line_half)}] $channel_high
    rect m3 [expr {$mid_exit - $wire_half}] $channel_low [expr {$mid_exit + $wire_half}] 0

    top_stack $riser_x $c1_y 3
    rect m6 [expr {$cap_x + $top_plate_x - 1.0}] [expr {$c1_y - $top_half}] \
            [expr {$riser_x + $top_half}]      [expr {$c1_y + $top_half}]

    # --------------------------------------------------------------------------
    # OUT: R2 top to the C2 top plate on TopMetal1 and to the pin on Metal3
    # --------------------------------------------------------------------------
    terminal_via $r2_x $out_y $r2_width
    top_stack $r2_x $out_y 3
    rect m6 [expr {$cap_x + $top_plate_x - 1.0}] $strap_bottom [expr {$r2_x + $top_half}] $strap_top
    rect m6 [expr {$r2_x - $top_half}] [expr {min($out_y - $top_half, $strap_bottom)}] [expr {$r2_x + $top_half}] $strap_top
    rect m3 $r2_x [expr {$out_y - $wire_half}] $edge [expr {$out_y + $wire_half}]

    # A grounded Metal4 cover over the OUT wire keeps the IN channel beside
    # it from coupling into OUT, which leaks the image round the filter.
    # It is tied to the cell ring at the edge, below the wire.
    rect m4 [expr {$r2_x + $stack_half + $cover_space}] [expr {$out_y - $cover_half}] \
            $edge [expr {$out_y + $cover_half}]
    stack [expr {$ring_edge - 0.4}] [expr {$out_y - $cover_half - 0.3}] 0.4 1 4

    # A grounded Metal5 plate over the IN channel and over the IN riser where
    # the OUT strap crosses it, tied to the cell ring beside the pin
    set shield_x0 [expr {$r1_x - $shield_margin}]
    rect m5 $shield_x0 [expr {$channel_low - $shield_margin / 2.0}] $edge [expr {$channel_high + $shield_margin / 2.0}]
    rect m5 $shield_x0 [expr {$strap_bottom - $shield_margin / 2.0}] [expr {$r1_x + $shield_margin}] $channel_low
    set tie_y [expr {$channel_high + $shield_margin / 2.0 + 0.4}]
    stack [expr {$ring_edge - 0.4}] $tie_y 0.4 1 5

    # --------------------------------------------------------------------------
    # Substrate straps
    # --------------------------------------------------------------------------
    # Metal1 from each resistor guard ring to the next and on to the cell ring
    set strap_y [expr {-$corner - $resistor_drop - min($half_y(r1), $half_y(r2))}]
    foreach {x0 x1} [list \
        [expr {$r1_x + $ring_x(r1)}] [expr {$r2_x - $ring_x(r2)}] \
        [expr {$r2_x + $ring_x(r2)}] [expr {$inner_edge + 0.1}]] {
        rect m1 $x0 [expr {$strap_y - $strap_width / 2.0}] $x1 [expr {$strap_y + $strap_width / 2.0}]
    }
}

# ==============================================================================
# Top cell
# ==============================================================================
cellname create polyphase_filter
load polyphase_filter

# Magic turns a cell clockwise, so orientation 90 holds phase 3.
foreach turns {0 1 2 3} {
    set phase [expr {(4 - $turns) % 4}]
    place [dict get $slice_cells [lindex $slice_lengths $phase]] 0 0 [expr {90 * $turns}]
}
guard_ring [expr {-$ring_edge}] [expr {-$ring_edge}] $ring_edge $ring_edge $ring_width

# ==============================================================================
# Pins
# ==============================================================================
# IN and OUT of each phase on the outer edge of its slice, east for phase 0
# and a quarter turn counter-clockwise for each next phase
set pin_x0 [expr {$edge - $pin_length}]
foreach turns {0 1 2 3} {
    set box [turned $turns $pin_x0 $channel_low $edge $channel_high]
    rect m4 {*}$box
    pin IN$turns [expr {1 + $turns}] m4 {*}$box

    set box [turned $turns $pin_x0 [expr {$out_y - $wire_half}] $edge [expr {$out_y + $wire_half}]]
    rect m3 {*}$box
    pin OUT$turns [expr {5 + $turns}] m3 {*}$box
}
pin VSS 9 m1 [expr {-$ring_edge}] [expr {-$ring_edge}] \
             [expr {-$ring_edge + $pin_length}] [expr {-$inner_edge}]

# ==============================================================================
# Output
# ==============================================================================
puts [format "polyphase_filter: %.2f um x %.2f um" [expr {2.0 * $edge}] [expr {2.0 * $edge}]]
write_output
quit -noprompt
