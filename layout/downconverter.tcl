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
set route_half    0.6
set lane_gap      1.5
set lane_pitch    3.0
set plate_gap     0.6
set stack_half    0.5
set top_half      0.82
set mim_keep      1.6
set pin_length    2.0

# ==============================================================================
# Drawing helpers
# ==============================================================================
# Metal layers from lower to upper over one box, joined by vias 0.15 um in
proc link {x0 y0 x1 y1 lower upper} {
    set bottom [string index $lower end]
    set top    [string index $upper end]
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }
}

# Metal3 up to a TopMetal1 pad.  TopVia1 is one fixed 0.42 um cut, which
# Magic centres in the 0.62 um via5 area.
proc top_stack {x y} {
    stack $x $y $::stack_half 3 5
    rect m6   [expr {$x - $::top_half}] [expr {$y - $::top_half}] \
              [expr {$x + $::top_half}] [expr {$y + $::top_half}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# A dummy load centred at load_y whose top plate is fed from a stack at
# (x, y), with its bottom plate on the side given by direction (-1 or 1).
# The stack keeps mim_keep from the MIM edge, clear of MIM.e and of the
# bottom plate.
proc dummy_load {x y load_y direction} {
    set centre [expr {$x + $direction * ($::mim_keep + $::dummy_width / 2.0)}]
    place downconverter_dummy $centre $load_y
    rect m6 [expr {$centre - $::top_plate_x}] [expr {$load_y - $::top_plate_y}] \
            [expr {$centre + $::top_plate_x}] [expr {$load_y + $::top_plate_y}]
    rect m6 [expr {min($x, $centre)}] [expr {$y - $::top_half}] \
            [expr {max($x, $centre)}] [expr {$y + $::top_half}]
    top_stack $x $y
    return $centre
}

# Metal4 to Metal5 stack on a mixer rail
proc tap {x rail} {
    lassign $rail y0 y1
    link [expr {$x - $::route_half}] $y0 [expr {$x + $::route_half}] $y1 m4 m5
}

# Metal5 lane down to a pin on the filter's east or west side
proc side_entry {lane top name} {
    lassign $::pin($name) layer a y0 b y1
    set edge [expr {$lane > 0 ? $a : $b}]
    rect m5 [expr {$lane - $::route_half}] $y0 [expr {$lane + $::route_half}] $top
    link [expr {$lane - $::route_half}] $y0 [expr {$lane + $::route_half}] $y1 $layer m5
    rect $layer [expr {min($lane, $edge)}] $y0 [expr {max($lane, $edge)}] $y1
}

proc place_named {cell name x y {orientation 0}} {
    place $cell $x $y $orientation
    identify $name
    select clear
}

# ==============================================================================
# Subcell views
# ==============================================================================
# Pin shapes of a saved .mag view as name -> {layer x0 y0 x1 y1} in microns.
# Coordinates in a .mag count lambda times the file's magscale ratio.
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
                lappend box [expr {$value * $unit}]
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

# The filter's pins stand slightly proud of its guard ring, so the ring's
# outer edge is read from the VSS label on it.
lassign [dict get $filter_labels VSS] layer a filter_ring_y0 b filter_ring_y1
set filter_ring   [expr {-$filter_ring_y0}]
lassign [dict get $mixer_labels VSS] layer a mixer_ring_y0 b mixer_ring_y1
set mixer_ring    [expr {$mixer_ring_y1 - $mixer_ring_y0}]

# Filter pins about the filter's own origin
foreach name {IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3} {
    set filter_pin($name) [placed $filter_labels $name 0 0]
    set pin_layer($name) [lindex $filter_pin($name) 0]
    if {$pin_layer($name) ni {m2 m3 m4}} {
        puts stderr "downconverter.tcl: filter pin $name is on $pin_layer($name), routes expect Metal2 to Metal4"
        exit 1
    }
}
foreach name {OUT0 OUT1 OUT2 OUT3} {
    if {$pin_layer($name) eq "m4"} {
        puts stderr "downconverter.tcl: filter pin $name is on m4, where the IN routes cross it"
        exit 1
    }
}

proc centre_x {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# The Q route reaches IN3 from the east, so OUT3 must lie west of it.
if {[centre_x $filter_pin(OUT3)] >= [centre_x $filter_pin(IN3)]} {
    puts stderr "downconverter.tcl: OUT3 must lie west of IN3 on the filter's south side"
    exit 1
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

# ==============================================================================
# Floorplan
# ==============================================================================
# I sits left of the RF axis and Q right of it, mirrored.  The filter sits
# below them with its north pins in the centre gap, where the OUT1 load
# also sits, and its guard ring abuts theirs.  The OUT3 load sits in the
# channel under the filter.

# Lanes beside the filter, inner for I and outer for Q on the east side.
# Their taps must land on the mixer rails, which may widen the gap.
set lane_i        [expr {$filter_x1 + $lane_gap + $route_half}]
set lane_q        [expr {$lane_i + $lane_pitch}]
set lane_west     [expr {-$lane_i}]

set out1_x        [centre_x $filter_pin(OUT1)]
set out1_side     [expr {$out1_x > 0 ? -1 : 1}]
set out1_far      [expr {abs($out1_x + $out1_side * ($mim_keep + $dummy_width + 0.6))}]
set centre_gap    [expr {max($min_gap, 2.0 * ($out1_far + 0.5), \
                             2.0 * (abs($out1_x) + $top_half + 0.6), \
                             2.0 * ($lane_q + $route_half + 1.0 - $mixer_width))}]
set strip         [expr {max($lo_width, 2.0 * $return_half_x) + 2.0 * $side_gap}]
set i_x           [expr {-$centre_gap / 2.0 - $mixer_x1}]
set q_x           [expr {$centre_gap / 2.0 + $mixer_x1}]
set mixer_inner   [expr {$centre_gap / 2.0}]
set mixer_outer   [expr {$centre_gap / 2.0 + $mixer_width}]
set x1            [expr {$mixer_outer + $strip + $ring_width}]
set x0            [expr {-$x1}]

# Heights, bottom up
set dummy_low_y   [expr {$ring_width + $plate_gap + $plate_y}]
set filter_y      [expr {$dummy_low_y + $plate_y + $plate_gap - $filter_y0}]
set filter_top    [expr {$filter_y + $filter_ring}]
set mixer_y       [expr {$filter_top - $mixer_y0}]
set mixer_top     [expr {$mixer_y + $mixer_y1}]
set height        $mixer_top

# Mixer rails of I in block coordinates, each as {y0 y1}
foreach name {RFP RFN LOP LON IFP IFN VG} {
    lassign [placed $mixer_labels $name $i_x $mixer_y] layer a y0 b y1
    set rail($name) [list $y0 $y1]
    set rail_layer($name) $layer
}

# Filter pins in block coordinates
foreach name {IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3} {
    set pin($name) [placed $filter_labels $name 0 $filter_y]
}

# The Q mixer's IF order: its near route goes to IN1, its far route to IN3
if {$q_swap} {
    set q_near IFN
    set q_far  IFP
} else {
    set q_near IFP
    set q_far  IFN
}

set margin_y0     [expr {$mixer_y + 0.1}]
set margin_y1     [expr {$margin_y0 + 2.0 * $route_half}]
set channel_y     [expr {$filter_y + $filter_y0 - $plate_gap - $route_half}]

# The OUT1 load sits in the gap between the Metal5 run along the mixers'
# bottom and the RF rails, above the Q rail's run to IN1 where there is
# room.  Its bottom plate may pass over that Metal4 run, but its feed
# stack may not.
set in1_half      [expr {([lindex $pin(IN1) 3] - [lindex $pin(IN1) 1]) / 2.0}]
set q_run_top     [expr {max(([lindex $rail(IFP) 0] + [lindex $rail(IFP) 1]) / 2.0, \
                             ([lindex $rail(IFN) 0] + [lindex $rail(IFN) 1]) / 2.0) + $in1_half}]
set gap_floor     [expr {$margin_y1 + 0.3}]
set gap_ceiling   [expr {min([lindex $rail(RFP) 0], [lindex $rail(RFN) 0], [lindex $rail(VG) 0]) - $plate_gap}]
set gap_load_y    [expr {min($q_run_top + $plate_gap + $plate_y, $gap_ceiling - $plate_y)}]
set gap_feed_y    [expr {max($gap_load_y, $q_run_top + 0.3 + $stack_half)}]
if {$gap_load_y - $plate_y < $gap_floor || $gap_feed_y + $top_half > $gap_load_y + $top_plate_y} {
    puts stderr "downconverter.tcl: the OUT1 load does not fit under the RF rails in the centre gap"
    exit 1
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
place_named polyphase_filter xF 0    $filter_y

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
set filter_bottom [expr {$filter_y - $filter_ring}]
foreach side {-1 1} {
    set x [expr {$side * ($filter_ring - 0.4)}]
    rect m1 [expr {$x - 0.4}] $ring_width [expr {$x + 0.4}] [expr {$filter_bottom + 0.4}]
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
    set rail_y [expr {($y0 + $y1) / 2.0}]
    rect m2 [expr {$x - 0.2}] [expr {$y + $return_pad - 0.15}] [expr {$x + 0.2}] $rail_y
    stack $x $rail_y $stack_half 2 4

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
# IF outputs
# ------------------------------------------------------------------------------
# OUT0 and OUT2 run straight out to the side edges.  OUT1 rises into the
# centre gap and OUT3 drops into the bottom channel, each to a dummy load
# beside its stack.
lassign $pin(OUT0) layer a y0 b y1
rect $layer $b $y0 $x1 $y1
lassign $pin(OUT2) layer a y0 b y1
rect $layer $x0 $y0 $a $y1

lassign $pin(OUT1) layer a y0 b y1
set x [centre_x $pin(OUT1)]
link $a $y0 $b [expr {$y1 + 0.5}] $layer m3
rect m3 $a $y0 $b $gap_feed_y
set gap_load_x [dummy_load $x $gap_feed_y $gap_load_y $out1_side]

lassign $pin(OUT3) layer a y0 b y1
set x [centre_x $pin(OUT3)]
link $a [expr {$y0 - 0.5}] $b $y1 $layer m3
rect m3 $a $dummy_low_y $b $y1
set low_load_x [dummy_load $x $dummy_low_y $dummy_low_y -1]

# Bottom plates to VSS: the gap load through a stack on the facing mixer
# ring, the low load through a stack on the bottom row
set ring_x [expr {$out1_side * ($mixer_inner + $mixer_ring / 2.0)}]
set ring_y [expr {max($gap_load_y, [lindex $rail(IFP) 1] + 0.7, [lindex $rail(IFN) 1] + 0.7)}]
stack $ring_x $ring_y 0.4 1 5
rect m5 [expr {min($ring_x, $gap_load_x)}] [expr {$ring_y - 0.4}] \
        [expr {max($ring_x, $gap_load_x)}] [expr {$ring_y + 0.4}]
set tab_y [expr {$ring_width + 0.4}]
stack $low_load_x $tab_y 0.4 1 5
rect m5 [expr {$low_load_x - 0.4}] $tab_y [expr {$low_load_x + 0.4}] $dummy_low_y

# ------------------------------------------------------------------------------
# IF inputs
# ------------------------------------------------------------------------------
# Each IN route crosses exactly one OUT wire, at right angles and on
# another metal.  The I far route also crosses the Q run to IN1.
# I near: IFN down the west lane to IN2
tap $lane_west $rail(IFN)
side_entry $lane_west [lindex $rail(IFN) 1] IN2

# I far: IFP at the gap edge, east under Q along the mixers' bottom margin,
# then down the inner east lane to IN0
set i_tap [expr {-$mixer_inner - 1.5}]
tap $i_tap $rail(IFP)
rect m5 [expr {$i_tap - $route_half}] $margin_y0 [expr {$i_tap + $route_half}] [lindex $rail(IFP) 1]
rect m5 [expr {$i_tap - $route_half}] $margin_y0 [expr {$lane_i + $route_half}] $margin_y1
side_entry $lane_i $margin_y1 IN0

# Q near: the rail runs on in Metal4 across the gap to IN1, narrowed to
# the pin width where it crosses the OUT1 riser
lassign $pin(IN1) layer a y0 b y1
lassign $rail($q_near) r0 r1
set half [expr {($b - $a) / 2.0}]
set r0 [expr {($r0 + $r1) / 2.0 - $half}]
set r1 [expr {$r0 + 2.0 * $half}]
rect m4 $a $r0 $mixer_inner $r1
rect m4 $a $y1 $b $r1
link $a $y0 $b [expr {$y1 + 0.5}] $layer m4

# Q far: down the outer east lane, west along the bottom channel to IN3
tap $lane_q $rail($q_far)
lassign $pin(IN3) layer a y0 b y1
set channel_y0 [expr {$channel_y - $route_half}]
set channel_y1 [expr {$channel_y + $route_half}]
rect m5 [expr {$lane_q - $route_half}] $channel_y0 [expr {$lane_q + $route_half}] [lindex $rail($q_far) 1]
rect m5 $a $channel_y0 [expr {$lane_q + $route_half}] $channel_y1
link $a $channel_y0 $b $channel_y1 m4 m5
rect m4 $a $channel_y0 $b $y0
link $a [expr {$y0 - 0.5}] $b $y1 $layer m4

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
lassign $pin(OUT0) layer a y0 b y1
pin IFP 8 $layer $right $y0 $x1 $y1
lassign $pin(OUT2) layer a y0 b y1
pin IFN 9 $layer $x0 $y0 $left $y1
pin VSS 10 m1 $x0 0 $left $ring_width

# ==============================================================================
# Output
# ==============================================================================
puts [format "downconverter: %.2f um x %.2f um" [expr {$x1 - $x0}] $height]

# Only this generator's own cells are saved.  Saving the placed subcells
# again from this session drops their magscale and rounds their 5 nm
# geometry onto the 10 nm grid.
writeall force downconverter downconverter_return downconverter_dummy
gds write $env(GDS_OUT)
quit -noprompt
