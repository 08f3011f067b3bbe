# ------------------------------------------------------------------------------
# downconverter.tcl    Magic layout generator for the downconverter
# ------------------------------------------------------------------------------
drc off
units microns

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ==============================================================================
# Sizes
# ==============================================================================
read_sizes downconverter.tcl {return_width return_length dummy_width dummy_length q_swap}
if {$sizes::q_swap ni {0 1}} {
    puts stderr "downconverter.tcl: q_swap must be 0 or 1, not $sizes::q_swap"
    exit 1
}

set return_width  $sizes::return_width
set return_length $sizes::return_length
set dummy_width   $sizes::dummy_width
set dummy_length  $sizes::dummy_length
set q_swap        $sizes::q_swap

# Routing widths and gaps
set ring_width    0.8
set min_gap       10.0
set side_gap      1.5
set lo_width      2.0
set stack_half    0.5
set tie_half      0.4
set top_half      0.82
set mim_keep      1.6
set pin_length    2.0
set max_side      150.0
set search_side   600.0

# IF routes.  An IN route runs on Metal5 over a grounded Metal4 strip and
# leaves its filter pin through a Metal3 dip under a Metal4 cover, so that
# one route can pass under another.  An OUT route runs on Metal3 under a
# Metal4 cover.  Every route of a kind has the same length, layers and
# shields.  A strip end beside a rail stub or under an RF rail keeps
# wide_space, not clearance, because both lines are wider than 0.39 um and
# run side by side over more than 1 um (M4.e).
set in_half       0.6
set in_strip      1.2
set out_half      0.5
set out_cover     1.1
set dip           4.2
set escape        2.0
set clearance     0.21
set wide_space    0.24
set tap_reach     1.6
set pitch         3.0
set spacing       3.0
set channel       4.0
set floor_gap     6.7
set out_side      2.0
set lead_min      2.0

# ==============================================================================
# Drawing helpers
# ==============================================================================
# Metal3 up to a TopMetal1 pad.  TopVia1 is one fixed 0.42 um cut, which
# Magic centres in the 0.62 um via5 area.
proc top_stack {x y} {
    stack $x $y $::stack_half 3 5
    rect m6   [expr {$x - $::top_half}] [expr {$y - $::top_half}] \
              [expr {$x + $::top_half}] [expr {$y + $::top_half}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Metal1 to Metal4 on a Metal1 strap to the nearest ground ring
proc tie {x y x_ring y_ring} {
    stack $x $y $::tie_half 1 4
    rect m1 [expr {min($x, $x_ring) - $::tie_half}] [expr {min($y, $y_ring) - $::tie_half}] \
            [expr {max($x, $x_ring) + $::tie_half}] [expr {max($y, $y_ring) + $::tie_half}]
}

proc place_named {cell name x y {orientation 0}} {
    place $cell $x $y $orientation
    identify $name
    select clear
}

# ==============================================================================
# Paths
# ==============================================================================
# A path is a flat list of centre-line points, each segment horizontal or
# vertical.  Each segment is drawn half a width past its ends, so corners
# fill and the ends are square.
proc path_length {points} {
    set length 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $length
}

proc draw_path {layer half points} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                    [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# The path shortened by start at its first point and by end at its last
proc trim_path {points start end} {
    set points [trim_front $points $start]
    set reversed {}
    foreach {x y} $points {
        set reversed [linsert $reversed 0 $x $y]
    }
    set reversed [trim_front $reversed $end]
    set points {}
    foreach {x y} $reversed {
        set points [linsert $points 0 $x $y]
    }
    return $points
}

proc trim_front {points distance} {
    while {[llength $points] >= 4} {
        lassign $points x0 y0 x1 y1
        set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
        if {$length > $distance} {
            set fraction [expr {$distance / $length}]
            return [lreplace $points 0 1 [expr {$x0 + ($x1 - $x0) * $fraction}] \
                                         [expr {$y0 + ($y1 - $y0) * $fraction}]]
        }
        set distance [expr {$distance - $length}]
        set points [lrange $points 2 end]
    }
    puts stderr "downconverter.tcl: a route is shorter than its trimmed ends"
    exit 1
}

# Teeth along segment index of a path, on the side (nx, ny), adding extra
# um.  A tooth goes out, along one pitch and back, and teeth stand one
# pitch apart, from lead_start past the segment's start.
proc tooth_count {extra reach} {
    return [expr {$extra < 0.01 ? 0 : int(ceil($extra / (2.0 * $reach)))}]
}

proc teeth_fit {points index extra reach lead_start lead_end} {
    if {$reach <= 0.0} {
        return [expr {$extra < 0.01}]
    }
    lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x0 y0 x1 y1
    set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    set count [tooth_count $extra $reach]
    return [expr {$count == 0 || (2 * $count - 1) * $::pitch + $lead_start + $lead_end <= $length}]
}

proc add_teeth {points index nx ny extra reach lead_start} {
    set count [tooth_count $extra $reach]
    if {$count == 0} {
        return $points
    }
    set start [expr {2 * $index}]
    lassign [lrange $points $start [expr {$start + 3}]] x0 y0 x1 y1
    set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    set ux [expr {($x1 - $x0) / $length}]
    set uy [expr {($y1 - $y0) / $length}]
    set height [expr {$extra / (2.0 * $count)}]
    set teeth {}
    for {set tooth 0} {$tooth < $count} {incr tooth} {
        set a [expr {$lead_start + 2 * $tooth * $::pitch}]
        set b [expr {$a + $::pitch}]
        foreach {distance out} [list $a 0 $a $height $b $height $b 0] {
            lappend teeth [expr {$x0 + $ux * $distance + $nx * $out}] [expr {$y0 + $uy * $distance + $ny * $out}]
        }
    }
    return [concat [lrange $points 0 [expr {$start + 1}]] $teeth [lrange $points [expr {$start + 2}] end]]
}

# ==============================================================================
# Subcell views
# ==============================================================================
# Pin shapes of a saved .mag view as name -> {layer x0 y0 x1 y1} in microns.
# Coordinates in a .mag count lambda times the file's magscale ratio.  The
# scale is a single-precision number, so each coordinate is rounded to 1 nm,
# or a large cell's pins miss its edge by a few um times 1e-6.
proc cell_labels {cell} {
    set lambda [expr {[cif scale out] * [lindex [tech lambda] 1] / [lindex [tech lambda] 0]}]
    set unit $lambda
    set labels [dict create]
    set in_labels 0
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {$lambda * [lindex $line 1] / double([lindex $line 2])}]
        } elseif {$line eq "<< labels >>"} {
            set in_labels 1
        } elseif {[string match "<< *" $line]} {
            set in_labels 0
        } elseif {$in_labels && [lindex $line 0] in {rlabel flabel}} {
            set box {}
            foreach value [lrange $line 2 5] {
                lappend box [expr {round($value * $unit * 1000.0) / 1000.0}]
            }
            set layer [string map {metal m} [lindex $line 1]]
            dict set labels [lindex $line end] [list $layer {*}$box]
        }
    }
    close $file
    return $labels
}

proc cell_box {cell} {
    load $cell
    select top cell
    set box [box values]
    select clear
    return $box
}

# Label box of a cell placed at (x, y), plain or mirrored in x
proc placed {labels name x y {orientation 0}} {
    if {![dict exists $labels $name]} {
        puts stderr "downconverter.tcl: the subcell view has no label $name"
        exit 1
    }
    lassign [dict get $labels $name] layer x0 y0 x1 y1
    if {$orientation eq "h"} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    return [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

foreach cell {ring_mixer polyphase_filter} {
    if {![file exists $cell.mag]} {
        puts stderr "downconverter.tcl: no $cell.mag in [pwd], build $cell first"
        exit 1
    }
}
set mixer_labels  [cell_labels ring_mixer]
set filter_labels [cell_labels polyphase_filter]
lassign [cell_box ring_mixer]       mixer_x0 mixer_y0 mixer_x1 mixer_y1
lassign [cell_box polyphase_filter] filter_x0 filter_y0 filter_x1 filter_y1
set mixer_width   [expr {$mixer_x1 - $mixer_x0}]
set half          $filter_x1

# The filter's pins stand slightly proud of its guard ring, so the ring's
# outer edge is read from the VSS label on it.
lassign [dict get $filter_labels VSS] layer a filter_ring_y0 b filter_ring_y1
set filter_ring   [expr {-$filter_ring_y0}]
lassign [dict get $mixer_labels VSS] layer a mixer_ring_y0 b mixer_ring_y1
set mixer_ring    [expr {$mixer_ring_y1 - $mixer_ring_y0}]

foreach name {IN0 IN1 IN2 IN3} {
    if {[lindex [dict get $filter_labels $name] 0] ne "m4"} {
        puts stderr "downconverter.tcl: filter pin $name must be on Metal4"
        exit 1
    }
}
foreach name {OUT0 OUT1 OUT2 OUT3} {
    if {[lindex [dict get $filter_labels $name] 0] ne "m3"} {
        puts stderr "downconverter.tcl: filter pin $name must be on Metal3"
        exit 1
    }
}

# ==============================================================================
# Device cells
# ==============================================================================
# Both returns stay straight with bar 0 for CntB.h1.
device_cell downconverter_return rppd [list \
    w $return_width l $return_length bar 0 guard 1 doports 0]

# A guard ring would turn the dummy load into a cap_rfcmim.
device_cell downconverter_dummy cap_cmim [list \
    w $dummy_width l $dummy_length doports 0]

# Kit generator geometry: end pads 0.25 um past the body, guard ring
# contacts 0.99 um past it and its pSD 0.18 um past their centre line.
set return_half_x [expr {$return_width / 2.0 + 0.56 + 0.18}]
set return_half_y [expr {$return_length / 2.0 + 0.99 + 0.18}]
set return_pad    [expr {$return_length / 2.0 + 0.25}]
set return_ring   [expr {$return_length / 2.0 + 0.99}]
set plate_x       [expr {$dummy_width / 2.0 + 0.6}]
set plate_y       [expr {$dummy_length / 2.0 + 0.6}]
set top_plate_x   [expr {$dummy_width / 2.0 - 0.2}]
set top_plate_y   [expr {$dummy_length / 2.0 - 0.2}]
set feed          [expr {$mim_keep + $dummy_length / 2.0}]

if {abs($dummy_width - $dummy_length) > 1e-9} {
    puts stderr "downconverter.tcl: the dummy loads must be square, so that they can turn"
    exit 1
}

# ==============================================================================
# Floorplan
# ==============================================================================
# I sits left of the RF axis and Q right of it, mirrored.  The filter sits
# below them, mirrored, with a channel between for the route to the far
# side.  Filter pins face outward on each side, the IN pin a quarter of a
# turn clockwise of its OUT pin.
set filter_y      [expr {$half + $floor_gap}]
set filter_top    [expr {$filter_y + $half}]
set filter_bottom [expr {$filter_y - $half}]
set mixer_bottom  [expr {$filter_top + $channel}]
set mixer_y       [expr {$mixer_bottom - $mixer_y0}]
set mixer_top     [expr {$mixer_y + $mixer_y1}]
set height        $mixer_top
# The side strips hold the DC returns, and outside the far routes' lanes
# the stacks and feeds of the IF outputs
set strip         [expr {max(max($lo_width, 2.0 * $return_half_x) + 2.0 * $side_gap, \
                             $tap_reach + $in_strip + $clearance + $stack_half + $feed - $ring_width)}]

foreach name {RFP RFN LOP LON IFP IFN VG} {
    lassign [placed $mixer_labels $name 0 $mixer_y] layer a y0 b y1
    set rail($name) [list $y0 $y1]
    set rail_layer($name) $layer
    set rail_y($name) [expr {($y0 + $y1) / 2.0}]
}

# The Q mixer's IF order: its near route goes to IN1, its far route to IN3
if {$q_swap} {
    set q_near IFN
    set q_far  IFP
} else {
    set q_near IFP
    set q_far  IFN
}

# Filter pins as centre and outward direction, at the filter's edge
foreach name {IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3} {
    lassign [placed $filter_labels $name 0 $filter_y h] layer x0 y0 x1 y1
    set centre_x [expr {($x0 + $x1) / 2.0}]
    set centre_y [expr {($y0 + $y1) / 2.0}]
    if {abs($x1 - $half) < 1e-6} {
        set pin($name) [list $half $centre_y 1 0]
    } elseif {abs($x0 + $half) < 1e-6} {
        set pin($name) [list [expr {-$half}] $centre_y -1 0]
    } elseif {abs($y1 - $filter_top) < 1e-6} {
        set pin($name) [list $centre_x $filter_top 0 1]
    } elseif {abs($y0 - $filter_bottom) < 1e-6} {
        set pin($name) [list $centre_x $filter_bottom 0 -1]
    } else {
        puts stderr "downconverter.tcl: filter pin $name does not end on the cell edge"
        exit 1
    }
}
foreach {in_name out_name side} {IN0 OUT0 west IN1 OUT1 north IN2 OUT2 east IN3 OUT3 south} {
    lassign $pin($in_name) x y nx ny
    lassign $pin($out_name) ox oy onx ony
    if {$nx != $onx || $ny != $ony} {
        puts stderr "downconverter.tcl: $in_name and $out_name are not on the same side"
        exit 1
    }
    set expected [dict get {west {-1 0} north {0 1} east {1 0} south {0 -1}} $side]
    if {[list $nx $ny] ne $expected} {
        puts stderr "downconverter.tcl: $in_name is not on the $side side of the mirrored filter"
        exit 1
    }
}

# Dip ends, where each IN route rises to Metal5
foreach name {IN0 IN1 IN2 IN3} {
    lassign $pin($name) x y nx ny
    set rise($name) [list [expr {$x + ($dip + 0.5) * $nx}] [expr {$y + ($dip + 0.5) * $ny}]]
}
set channel_y     [expr {$filter_top + $clearance + 1.0 + $in_strip}]
set bottom_y      [lindex $rise(IN3) 1]
if {$bottom_y - $in_strip < $ring_width / 2.0} {
    puts stderr "downconverter.tcl: the bottom route's strip leaves the block"
    exit 1
}

# The highest a tooth may reach in the centre gap, under the RF rails
set gap_ceiling   [expr {min([lindex $rail(RFP) 0], [lindex $rail(RFN) 0]) - $wide_space - $in_strip}]

# A strip's end before a tap at the end of a vertical run: the IF rail's
# half height, the wide space and the strip's half width
set tap_stack     [expr {([lindex $rail(IFP) 1] - [lindex $rail(IFP) 0]) / 2.0 + $wide_space + $in_strip}]


# ------------------------------------------------------------------------------
# Routes for one centre gap
# ------------------------------------------------------------------------------
# IN points run from the dip end to the tap on the mixer rail.  Taps sit
# tap_reach past a rail end, on a Metal4 stub of the rail.  OUT points run
# from the filter's edge to the stack under the TopMetal1 feed.
proc in_routes {gap} {
    global rise mixer_width mixer_bottom rail_y q_near q_far channel_y tap_reach spacing
    set inner [expr {$gap / 2.0}]
    set outer [expr {$gap / 2.0 + $mixer_width}]
    set low   [expr {max($channel_y + $spacing, [lindex $rise(IN1) 1] + 2.0)}]
    set base  [expr {$low + $spacing}]

    lassign $rise(IN0) x y
    set tap_x [expr {-$outer - $tap_reach}]
    dict set routes IN0 [list $x $y $tap_x $y $tap_x $rail_y(IFP)]

    lassign $rise(IN1) x y
    set tap_x [expr {$inner - $tap_reach}]
    set west  [expr {-$inner + $tap_reach + 2.0 * $spacing + 1.0}]
    set east  [expr {$tap_x - $spacing}]
    dict set routes IN1 [list $x $y $x $low $west $low $west $base $east $base \
                              $east $rail_y($q_near) $tap_x $rail_y($q_near)]

    lassign $rise(IN2) x y
    set tap_x [expr {-$inner + $tap_reach}]
    set riser [expr {$tap_x + $spacing}]
    dict set routes IN2 [list $x $y $x $channel_y $riser $channel_y $riser $rail_y(IFN) $tap_x $rail_y(IFN)]

    lassign $rise(IN3) x y
    set tap_x [expr {$outer + $tap_reach}]
    dict set routes IN3 [list $x $y $tap_x $y $tap_x $rail_y($q_far)]
    return $routes
}

# Teeth of each IN route: segment, side, reach, and the leads before and
# after them on that segment
proc in_teeth {gap routes out_reach} {
    global half mixer_width mixer_bottom gap_ceiling in_strip out_cover spacing pitch feed plate_x
    global escape out_side filter_y tap_stack
    set outer [expr {$gap / 2.0 + $mixer_width}]
    set tap_end [expr {$spacing + $tap_stack}]

    # IN0 climbs the west side, clear of the OUT1 load beside the filter
    set limit [expr {-$half - 2.0 * $escape - 2.0 * $plate_x - $spacing - $in_strip}]
    set tap_x [lindex [dict get $routes IN0] 2]
    set top [expr {$mixer_bottom - $in_strip - $spacing}]
    set run_y [lindex [dict get $routes IN0] 3]
    set rail [lindex [dict get $routes IN0] 5]
    dict set plan IN0 [list 1 1 0 [expr {$limit - $tap_x}] $spacing [expr {$rail - $top}]]

    # IN1 folds up into the centre gap under the RF rails
    set base [lindex [dict get $routes IN1] 7]
    dict set plan IN1 [list 3 0 1 [expr {$gap_ceiling - $base}] $spacing $spacing]

    # IN2 folds out east of its lane, above the OUT2 route and its teeth
    lassign [dict get $routes IN2] x y
    set tap3 [lindex [dict get $routes IN3] 2]
    set above [expr {$out_side + $out_reach + $out_cover + $in_strip + $spacing + 2.4}]
    dict set plan IN2 [list 0 1 0 [expr {$tap3 - $x - 2.0 * $in_strip - $spacing}] $above $spacing]

    # IN3 is the longest by design and takes no teeth
    dict set plan IN3 [list 1 -1 0 0.0 $spacing $tap_end]
    return $plan
}

proc out_routes {gap x0 x1 out_target} {
    global pin half escape out_side feed
    foreach name {OUT0 OUT1 OUT2 OUT3} {
        lassign $pin($name) x y nx ny
        set turn_x [expr {$x + $escape * $nx}]
        set turn_y [expr {$y + $escape * $ny}]
        set points [list $x $y $turn_x $turn_y]
        switch $name {
            OUT0 {lappend points $turn_x [expr {$turn_y - $out_side}] [expr {$x0 + $feed}] [expr {$turn_y - $out_side}]}
            OUT2 {lappend points $turn_x [expr {$turn_y + $out_side}] [expr {$x1 - $feed}] [expr {$turn_y + $out_side}]}
            OUT1 {lappend points [expr {-$half - 2.0 * $out_side}] $turn_y}
            OUT3 {lappend points [expr {$half + 2.0 * $out_side}] $turn_y}
        }
        dict set routes $name $points
    }
    return $routes
}

# ------------------------------------------------------------------------------
# Centre gap
# ------------------------------------------------------------------------------
# The gap widens until the routes' teeth fit.  Widening lengthens the far
# Q route by half as much as the near one, so the near route's teeth
# shrink.
set gap $min_gap
while 1 {
    set outer [expr {$gap / 2.0 + $mixer_width}]
    set x1 [expr {$outer + $strip + $ring_width}]
    set x0 [expr {-$x1}]

    # OUT lengths: OUT0 and OUT2 reach the block edges, OUT1 and OUT3 end
    # at least lead_min before their last turn
    set outs [out_routes $gap $x0 $x1 0]
    set out_edge [path_length [dict get $outs OUT0]]
    set out_load [expr {[path_length [dict get $outs OUT1]] + $lead_min}]
    set out_target [expr {max($out_edge, $out_load)}]
    set out_extra [expr {$out_target - $out_edge}]
    set out_reach [expr {$out_extra < 0.01 ? 0.0 : min($out_extra / 2.0, 4.0)}]

    set routes [in_routes $gap]
    set in_target 0.0
    foreach name {IN0 IN1 IN2 IN3} {
        set natural($name) [expr {$dip + [path_length [dict get $routes $name]]}]
        set in_target [expr {max($in_target, $natural($name))}]
    }
    set plan [in_teeth $gap $routes $out_reach]
    set fits 1
    foreach name {IN0 IN1 IN2 IN3} {
        lassign [dict get $plan $name] index nx ny reach lead_start lead_end
        set extra [expr {$in_target - $natural($name)}]
        if {![teeth_fit [dict get $routes $name] $index $extra $reach $lead_start $lead_end]} {
            set fits 0
        }
    }
    if {$out_extra >= 0.01 && ![teeth_fit [dict get $outs OUT0] 2 $out_extra $out_reach $spacing $spacing]} {
        set fits 0
    }
    if {$fits} {
        break
    }
    set gap [expr {$gap + 0.5}]
    if {2.0 * $x1 > $search_side} {
        puts stderr "downconverter.tcl: no centre gap fits the IF routes' teeth within $search_side um"
        exit 1
    }
}
set mixer_inner   [expr {$gap / 2.0}]
set mixer_outer   $outer
set i_x           [expr {-$mixer_inner - $mixer_x1}]
set q_x           [expr {$mixer_inner + $mixer_x1}]

# Teeth on every route short of the target
foreach name {IN0 IN1 IN2 IN3} {
    lassign [dict get $plan $name] index nx ny reach lead_start lead_end
    set extra [expr {$in_target - $natural($name)}]
    dict set routes $name [add_teeth [dict get $routes $name] $index $nx $ny $extra $reach $lead_start]
}
set outs [out_routes $gap $x0 $x1 $out_target]
foreach {name nx ny} {OUT0 0 -1 OUT2 0 1} {
    dict set outs $name [add_teeth [dict get $outs $name] 2 $nx $ny $out_extra $out_reach $spacing]
}
foreach {name direction} {OUT1 -1 OUT3 1} {
    set points [dict get $outs $name]
    set rest [expr {$out_target - [path_length $points]}]
    lassign [lrange $points end-1 end] x y
    dict set outs $name [concat $points [list $x [expr {$y + $direction * $rest}]]]
}

# A block outside its box is still drawn, and the miss is stated
if {$height > $max_side || 2.0 * $x1 > $max_side} {
    puts [format "downconverter: miss, the block is %.2f um by %.2f um, outside the %.0f um by %.0f um box" \
                 [expr {2.0 * $x1}] $height $max_side $max_side]
}

# ==============================================================================
# Top cell
# ==============================================================================
cellname create downconverter
load downconverter

# ------------------------------------------------------------------------------
# Mixers and filter
# ------------------------------------------------------------------------------
place_named ring_mixer       xI $i_x $mixer_y
place_named ring_mixer       xQ $q_x $mixer_y h
place_named polyphase_filter xF 0    $filter_y h

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
# The mixers' own top rows close the ring above them, so the block ends at
# the mixers' top edge.
set inset 0.2
set top_y0 [expr {$height - $mixer_ring}]
foreach {a0 b0 a1 b1} [list \
    $x0                    0        $x1                    $ring_width \
    $x0                    0        [expr {$x0 + $ring_width}] $height \
    [expr {$x1 - $ring_width}] 0    $x1                    $height \
    $x0                    $top_y0  -$mixer_outer          $height \
    -$mixer_inner          $top_y0  $mixer_inner           $height \
    $mixer_outer           $top_y0  $x1                    $height] {
    rect psd $a0 $b0 $a1 $b1
    rect m1  $a0 $b0 $a1 $b1
    rect psc [expr {$a0 + $inset}] [expr {$b0 + $inset}] [expr {$a1 - $inset}] [expr {$b1 - $inset}]
}

# VSS straps: mixer bottom rows to the side columns, filter corners to the
# bottom row
set strap_y1 [expr {$mixer_y + $mixer_ring}]
rect m1 [expr {$x0 + $ring_width}] $mixer_y -$mixer_outer $strap_y1
rect m1 $mixer_outer $mixer_y [expr {$x1 - $ring_width}] $strap_y1
foreach side {-1 1} {
    set x [expr {$side * ($filter_ring - 0.4)}]
    rect m1 [expr {$x - 0.4}] $ring_width [expr {$x + 0.4}] [expr {$filter_bottom + 0.4}]
}

# Metal2 doubles the ring's bottom row, its side columns and the straps,
# because the dummy loads and the shields return through them and a few
# ohms of ground between the phases cost image rejection.
proc ground_strap {x0 y0 x1 y1} {
    rect m2   $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}
ground_strap $x0 0 $x1 $ring_width
ground_strap $x0 0 [expr {$x0 + $ring_width}] $top_y0
ground_strap [expr {$x1 - $ring_width}] 0 $x1 $top_y0
ground_strap [expr {$x0 + $ring_width}] $mixer_y -$mixer_outer $strap_y1
ground_strap $mixer_outer $mixer_y [expr {$x1 - $ring_width}] $strap_y1
foreach side {-1 1} {
    set x [expr {$side * ($filter_ring - 0.4)}]
    ground_strap [expr {$x - 0.4}] 0 [expr {$x + 0.4}] [expr {$filter_bottom + 0.4}]
}

# ------------------------------------------------------------------------------
# RF and VG rails
# ------------------------------------------------------------------------------
foreach name {RFP RFN VG} {
    lassign $rail($name) y0 y1
    rect $rail_layer($name) -$mixer_inner $y0 $mixer_inner $y1
}
lassign $rail(RFP) y0 y1
rect $rail_layer(RFP) $x0 $y0 -$mixer_outer $y1
lassign $rail(RFN) y0 y1
rect $rail_layer(RFN) $mixer_outer $y0 $x1 $y1
lassign $rail(VG) y0 y1
rect $rail_layer(VG) $x0 $y0 -$mixer_outer $y1

# ------------------------------------------------------------------------------
# DC returns
# ------------------------------------------------------------------------------
# Each return hangs below its own rail in the side strip, RFP on the left
# and RFN on the right, so both rails carry the same stub.
foreach name {RFP RFN} side {-1 1} {
    lassign $rail($name) y0 y1
    set x [expr {$side * ($mixer_outer + $strip / 2.0)}]
    set y [expr {$y0 - $side_gap - $return_half_y}]
    place downconverter_return $x $y
    set rail_y_here [expr {($y0 + $y1) / 2.0}]
    rect m2 [expr {$x - 0.2}] [expr {$y + $return_pad - 0.15}] [expr {$x + 0.2}] $rail_y_here
    stack $x $rail_y_here $stack_half 2 4

    # Far end to the resistor's own ring, and that ring to the block ring.
    # The far end's Metal2 pad is grown to 0.4 um square for M2.d.
    rect m1 [expr {$x - 0.2}] [expr {$y - $return_ring - 0.05}] \
            [expr {$x + 0.2}] [expr {$y - $return_pad + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - $return_pad - 0.2}] \
            [expr {$x + 0.2}] [expr {$y - $return_pad + 0.2}]
    set ring_y0 [expr {$y - $return_ring - 0.08}]
    set ring_y1 [expr {$y - $return_ring + 0.08}]
    if {$side < 0} {
        rect m1 [expr {$x0 + $ring_width}] $ring_y0 $x $ring_y1
    } else {
        rect m1 $x $ring_y0 [expr {$x1 - $ring_width}] $ring_y1
    }
}

# ------------------------------------------------------------------------------
# LO routes
# ------------------------------------------------------------------------------
# Every LO line leaves its mixer edge on TopMetal1 and rises straight to
# the top edge, far above the IF rails at the mixers' bottom.
lassign $rail(LOP) lo_y0 lo_y1
set lo_lines [list \
    LOIP [expr {-$mixer_outer - $lo_width}] \
    LOIN -$mixer_inner \
    LOQN [expr {$mixer_inner - $lo_width}] \
    LOQP $mixer_outer]
foreach {name left} $lo_lines {
    rect m6 $left $lo_y0 [expr {$left + $lo_width}] $height
}

# ------------------------------------------------------------------------------
# IF inputs
# ------------------------------------------------------------------------------
# Each IN route drops from its Metal4 pin to a Metal3 dip under a cover,
# rises to Metal5 over a strip, and ends on a Metal4 stub of its rail.
foreach {name rail_end rail_name} [list \
    IN0 [expr {-$mixer_outer}] IFP \
    IN1 $mixer_inner           $q_near \
    IN2 [expr {-$mixer_inner}] IFN \
    IN3 $mixer_outer           $q_far] {
    lassign $pin($name) x y nx ny
    set tx [expr {-$ny}]
    set ty $nx
    set down_x [expr {$x + 0.5 * $nx}]
    set down_y [expr {$y + 0.5 * $ny}]
    lassign $rise($name) up_x up_y
    stack $down_x $down_y $stack_half 3 4
    draw_path m3 $out_half [list $down_x $down_y $up_x $up_y]
    set cover [trim_path [list $down_x $down_y $up_x $up_y] [expr {$stack_half + $clearance + $out_cover}] \
                                                            [expr {$stack_half + $clearance + $out_cover}]]
    draw_path m4 $out_cover $cover
    stack $up_x $up_y $stack_half 3 5

    # Cover tie beside the dip, toward the OUT pin, strapped to the ring
    lassign $pin(OUT[string index $name end]) ox oy
    set along [expr {abs($ox - $x) + abs($oy - $y)}]
    set sx [expr {($ox - $x) / $along}]
    set sy [expr {($oy - $y) / $along}]
    set middle [expr {($dip + 1.0) / 2.0}]
    tie [expr {$x + $middle * $nx + 1.3 * $sx}] [expr {$y + $middle * $ny + 1.3 * $sy}] \
        [expr {$x - 0.4 * $nx + 1.3 * $sx}] [expr {$y - 0.4 * $ny + 1.3 * $sy}]

    set points [dict get $routes $name]
    draw_path m5 $in_half $points
    lassign [lrange $points end-3 end] ax ay tap_x tap_y
    set tap_end [expr {abs($ay - $tap_y) > 1e-6 ? $tap_stack : $stack_half + $wide_space + $in_strip}]
    draw_path m4 $in_strip [trim_path $points [expr {$stack_half + $clearance + $in_strip}] $tap_end]
    stack $tap_x $tap_y $stack_half 4 5
    lassign $rail($rail_name) y0 y1
    rect m4 [expr {min($tap_x, $rail_end) - $stack_half}] $y0 [expr {max($tap_x, $rail_end) + $stack_half}] $y1

    # Strip tie a little along the route, strapped to the filter's ring
    set tie_point [lrange [trim_front $points 2.5] 0 1]
    lassign $tie_point tie_x tie_y
    if {$nx != 0} {
        tie $tie_x $tie_y [expr {$nx * ($filter_ring - 0.4)}] $tie_y
    } else {
        tie $tie_x $tie_y $tie_x [expr {$filter_y + $ny * ($filter_ring - 0.4)}]
    }
    set drawn($name) [expr {$dip + [path_length $points]}]
}

# ------------------------------------------------------------------------------
# IF outputs
# ------------------------------------------------------------------------------
# Each OUT route runs on Metal3 under a cover to a stack and a TopMetal1
# feed of the same length, into a block pin or a dummy load.
foreach name {OUT0 OUT1 OUT2 OUT3} in_name {IN0 IN1 IN2 IN3} {
    set points [dict get $outs $name]
    draw_path m3 $out_half $points
    draw_path m4 $out_cover [trim_path $points $out_cover [expr {$stack_half + $clearance + $out_cover}]]
    lassign [lrange $points end-1 end] x y
    top_stack $x $y
    set drawn($name) [path_length $points]

    # Cover tie between the OUT and IN pins, strapped to the filter's ring
    lassign $pin($name) px py nx ny
    lassign $pin($in_name) ix iy
    set along [expr {abs($ix - $px) + abs($iy - $py)}]
    set tx [expr {($ix - $px) / $along}]
    set ty [expr {($iy - $py) / $along}]
    tie [expr {$px + 1.0 * $nx + 1.2 * $tx}] [expr {$py + 1.0 * $ny + 1.2 * $ty}] \
        [expr {$px - 0.4 * $nx + 1.2 * $tx}] [expr {$py - 0.4 * $ny + 1.2 * $ty}]
}

# Feeds: OUT0 and OUT2 to the block edges, OUT1 and OUT3 to their loads
lassign [lrange [dict get $outs OUT0] end-1 end] x y
rect m6 $x0 [expr {$y - $top_half}] $x [expr {$y + $top_half}]
set ifp_y $y
lassign [lrange [dict get $outs OUT2] end-1 end] x y
rect m6 $x [expr {$y - $top_half}] $x1 [expr {$y + $top_half}]
set ifn_y $y

foreach {name direction} {OUT1 -1 OUT3 1} {
    lassign [lrange [dict get $outs $name] end-1 end] x y
    set centre_y [expr {$y + $direction * $feed}]
    place downconverter_dummy $x $centre_y
    rect m6 [expr {$x - $top_plate_x}] [expr {$centre_y - $top_plate_y}] \
            [expr {$x + $top_plate_x}] [expr {$centre_y + $top_plate_y}]
    rect m6 [expr {$x - $top_half}] [expr {min($y, $centre_y)}] [expr {$x + $top_half}] [expr {max($y, $centre_y)}]

    # Bottom plate to the filter's ring beside it
    set side [expr {$x > 0 ? 1 : -1}]
    set ring_x [expr {$side * ($filter_ring - 0.4)}]
    stack $ring_x $centre_y $tie_half 1 5
    rect m5 [expr {min($ring_x, $x) - $tie_half}] [expr {$centre_y - $tie_half}] \
            [expr {max($ring_x, $x) + $tie_half}] [expr {$centre_y + $tie_half}]
}

# ==============================================================================
# Pins
# ==============================================================================
set left  [expr {$x0 + $pin_length}]
set right [expr {$x1 - $pin_length}]
set top   [expr {$height - $pin_length}]
lassign $rail(RFP) y0 y1
pin RFP 1 $rail_layer(RFP) $x0 $y0 $left $y1
lassign $rail(RFN) y0 y1
pin RFN 2 $rail_layer(RFN) $right $y0 $x1 $y1
set index 3
foreach {name left_edge} $lo_lines {
    pin $name $index m6 $left_edge $top [expr {$left_edge + $lo_width}] $height
    incr index
}
lassign $rail(VG) y0 y1
pin VG 7 $rail_layer(VG) $x0 $y0 $left $y1
pin IFP 8 m6 $x0 [expr {$ifp_y - $top_half}] $left [expr {$ifp_y + $top_half}]
pin IFN 9 m6 $right [expr {$ifn_y - $top_half}] $x1 [expr {$ifn_y + $top_half}]
pin VSS 10 m1 $x0 0 $left $ring_width

# ==============================================================================
# Output
# ==============================================================================
puts [format "downconverter: %.2f um x %.2f um, centre gap %.2f um" [expr {$x1 - $x0}] $height $gap]
foreach name {IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3} {
    puts [format "downconverter: %s route %.3f um" $name $drawn($name)]
}

# Only this generator's own cells are saved.  Saving the placed subcells
# again from this session drops their magscale and rounds their 5 nm
# geometry onto the 10 nm grid.
writeall force downconverter downconverter_return downconverter_dummy
gds write $env(GDS_OUT)
quit -noprompt
