# ------------------------------------------------------------------------------
# charge_pump.tcl    Magic layout generator for the charge pump
# ------------------------------------------------------------------------------
drc off
units microns

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ==============================================================================
# Sizes
# ==============================================================================
set groups {nsrc ncas psrc pcas nswitch pswitch pair ppair ntail ptail outmirror dumpmirror load nout pout}
set size_names {}
foreach group $groups {
    lappend size_names cp_${group}_width cp_${group}_length cp_${group}_fingers
}
lappend size_names cp_nbias_width cp_nbias_length cp_pbias_width cp_pbias_length cp_ccomp_width cp_ccomp_length
read_sizes charge_pump.tcl $size_names

proc snap {value} {
    return [expr {round(100.0 * $value) / 100.0}]
}

foreach group $groups {
    set fingers [set sizes::cp_${group}_fingers]
    if {![string is double -strict $fingers] || $fingers < 1 || $fingers != int($fingers)} {
        puts stderr "charge_pump.tcl: cp_${group}_fingers must be a whole number of at least 1, not $fingers"
        exit 1
    }
    set total_width($group)  [expr {double([set sizes::cp_${group}_width])}]
    set gate_length($group)  [snap [set sizes::cp_${group}_length]]
    set finger_count($group) [expr {int($fingers)}]
}
foreach resistor {nbias pbias} {
    set resistor_width($resistor)  [snap [set sizes::cp_${resistor}_width]]
    set resistor_length($resistor) [snap [set sizes::cp_${resistor}_length]]
}

# The kit's cap_cmim generator draws 2 to 30 um a side.
foreach name {cp_ccomp_width cp_ccomp_length} {
    set value [set sizes::$name]
    if {![string is double -strict $value] || $value < 2.0 || $value > 30.0} {
        puts stderr "charge_pump.tcl: $name must lie between 2.0 and 30.0 um, not $value"
        exit 1
    }
}
set capacitor_width  [snap $sizes::cp_ccomp_width]
set capacitor_length [snap $sizes::cp_ccomp_length]

# Fingers wider than max_unit are split and those under min_unit merged.
# A unit of at least 1 um keeps the 10 nm rounding of its width under 0.5 %
# and its drain strip over the Metal2 area rule (M2.d).
set max_unit      10.0
set min_unit      1.0

# Routing widths and gaps
set ring_width    0.8
set tap_width     0.8
set unit_gap      0.3
set array_gap     1.5
set line_width    0.3
set line_gap      0.25
set track_width   0.4
set track_pitch   0.8
set track_end     0.2
set track_space   0.6
set trunk_width   0.4
set trunk_pitch   1.0
set side_gap      0.8
set well_margin   0.6
set ring_gap      1.2
set stack_half    0.3
set stack_pitch   10.0
set pin_length    2.0

# Compensation capacitor: Metal5 frame past the MIM, top plate lead and the
# gap from its Metal5 pad to the frame
set frame_reach   0.6
set lead_half     0.82
set pad_half      0.5
set pad_gap       0.6

# ==============================================================================
# Circuit
# ==============================================================================
# Arrays: group, type, order, folding
set arrays {
    nsrc        n  interleave  fold
    ncas        n  interleave  fold
    nswitch     n  side        single
    pair        n  interleave  single
    ntail       n  interleave  single
    load        n  interleave  single
    nout        n  interleave  single
    psrc        p  interleave  fold
    pcas        p  interleave  fold
    pswitch     p  side        single
    ppair       p  interleave  single
    ptail       p  interleave  single
    outmirror   p  interleave  single
    dumpmirror  p  interleave  single
    pout        p  interleave  single
}

# Devices: name, group, gate, drain, source, side of the gate line.  A
# group with a rail source keeps one gate net, on the drain side, because
# the rail straps run on the source side.
set devices {
    MN1   nsrc        NBIAS   NX      VSS    drain
    MN3   nsrc        NBIAS   NZ      VSS    drain
    MN5   nsrc        NBIAS   NY      VSS    drain
    MN2   ncas        IREF    NBIAS   NX     drain
    MN4   ncas        IREF    DNX     NZ     drain
    MN6   ncas        IREF    PCAS    NY     drain
    MN7   nswitch     DN      OUT     DNX    source
    MN8   nswitch     DNB     DUMP    DNX    source
    MN9   pair        OUT     FOLD1   NTAIL  drain
    MN10  pair        DUMP    FOLD2   NTAIL  source
    MN11  ntail       NBIAS   NTAIL   VSS    drain
    MN12  load        MIRROR  MIRROR  VSS    drain
    MN13  load        MIRROR  DRIVE   VSS    drain
    MN14  nout        DRIVE   DUMP    VSS    drain
    MP1   psrc        PBIAS   PX      VDD    drain
    MP3   psrc        PBIAS   PZ      VDD    drain
    MP2   pcas        PCAS    PBIAS   PX     drain
    MP4   pcas        PCAS    UPX     PZ     drain
    MP5   pswitch     UPB     OUT     UPX    source
    MP6   pswitch     UP      DUMP    UPX    source
    MP7   ppair       OUT     DRIVE   PTAIL  drain
    MP8   ppair       DUMP    MIRROR  PTAIL  source
    MP9   ptail       PBIAS   PTAIL   VDD    drain
    MP10  outmirror   FOLD1   FOLD1   VDD    drain
    MP12  outmirror   FOLD1   MIRROR  VDD    drain
    MP11  dumpmirror  FOLD2   FOLD2   VDD    drain
    MP13  dumpmirror  FOLD2   DRIVE   VDD    drain
    MP14  pout        PBIAS   DUMP    VDD    drain
}

# Resistors: name, size key, left terminal, right terminal
set resistors {
    RBN  nbias  IREF   NBIAS
    RBP  pbias  PBIAS  PCAS
}

# Rows, bottom up.  The capacitor row sits under every other, so that no
# Metal5 trunk but its own two crosses it.
set row_plan {
    capacitor
    nsrc
    ncas
    resistors
    {load nout ntail nswitch pair}
    {pswitch ppair ptail outmirror dumpmirror pout}
    pcas
    psrc
}

set ports {UP UPB DN DNB OUT IREF VDD VSS}

foreach {group type order folding} $arrays {
    set array_type($group)       $type
    set array_order($group)      $order
    set array_fold($group)       $folding
    set members($group)          {}
    set drain_direction($group)  [expr {$type eq "n" ? "up" : "down"}]
    set source_direction($group) [expr {$type eq "n" ? "down" : "up"}]
}
foreach {name group gate drain source side} $devices {
    lappend members($group) $name
    set device_gate($name)   $gate
    set device_drain($name)  $drain
    set device_source($name) $source
    set device_side($name)   $side
}

# Sources on a supply rail
proc rail_group {group} {
    return [expr {$::device_source([lindex $::members($group) 0]) in {VSS VDD}}]
}

proc gate_direction {device group} {
    if {$::device_side($device) eq "drain"} {
        return $::drain_direction($group)
    }
    return $::source_direction($group)
}

# ==============================================================================
# Units and folding
# ==============================================================================
proc base_units {width fingers} {
    set finger [expr {$width / $fingers}]
    if {$finger > $::max_unit} {
        return [expr {$fingers * int(ceil($finger / $::max_unit - 1e-9))}]
    }
    if {$finger < $::min_unit} {
        return [expr {max(1, int(floor($width / $::min_unit + 1e-9)))}]
    }
    return $fingers
}

foreach group $groups {
    set base($group)  [base_units $total_width($group) $finger_count($group)]
    set pitch($group) [expr {$gate_length($group) + 0.68 + $unit_gap}]
}

# Length of a row of units with a dummy at each end, diffusion edge to edge
proc span {group units} {
    return [expr {($units + 1) * $::pitch($group) + $::gate_length($group) + 0.68}]
}

foreach group $groups {
    set single($group) [span $group [expr {[llength $members($group)] * $base($group)}]]
}
foreach resistor {nbias pbias} {
    set resistor_span($resistor) [expr {$resistor_length($resistor) + 2.34}]
}
set capacitor_span [expr {$capacitor_width + 2.0 * $frame_reach}]
set capacitor_half [expr {$capacitor_length / 2.0 + $frame_reach + $pad_gap + 2.0 * $pad_half}]

# Rows of a folded array at a target width
proc fold_rows {group target} {
    if {$::array_fold($group) ne "fold"} {
        return 1
    }
    set units [expr {$::base($group)}]
    set first [expr {max(1, int(ceil($::single($group) / $target)))}]
    set count $first
    foreach candidate [list $first [expr {$first + 1}] [expr {$first - 1}]] {
        if {$candidate >= 1 && $units % $candidate == 0} {
            set count $candidate
            break
        }
    }
    while {$count > 1 && $::total_width($group) / (int(ceil(double($units) / $count)) * $count) < $::min_unit} {
        incr count -1
    }
    return $count
}

proc unit_width_at {group count} {
    set units [expr {int(ceil(double($::base($group)) / $count)) * $count}]
    return [expr {$::total_width($group) / $units}]
}

proc largest_unit {names} {
    return [tcl::mathfunc::max {*}[lmap group $names {expr {$::total_width($group) / $::base($group)}}]]
}

# Target width for the smallest estimated square, in 1 um steps.  row_extra
# covers a row's gate lines and channel, cell_extra the ring, the top tap
# bar and the side bars.
set row_extra     6.5
set cell_extra    9.5
set least         [expr {max($single(load) + $single(nout) + $single(ntail) + $single(nswitch) + $single(pair) \
                             + 4.0 * $array_gap, \
                             $single(pswitch) + $single(ppair) + $single(ptail) + $single(outmirror) \
                             + $single(dumpmirror) + $single(pout) + 5.0 * $array_gap, \
                             $resistor_span(nbias), $resistor_span(pbias), $capacitor_span)}]
set most          [expr {max($least, $single(nsrc), $single(ncas), $single(psrc), $single(pcas))}]
set fixed_height  [expr {$cell_extra + 4.0 * $row_extra + [largest_unit {load nout ntail nswitch pair}] \
                         + [largest_unit {pswitch ppair ptail outmirror dumpmirror pout}] \
                         + max($resistor_width(nbias), $resistor_width(pbias)) + 2.0 * $capacitor_half}]
set best ""
for {set target [expr {ceil($least)}]} {$target <= ceil($most)} {set target [expr {$target + 1.0}]} {
    set width  $least
    set height $fixed_height
    foreach group {nsrc ncas psrc pcas} {
        set count  [fold_rows $group $target]
        set each   [expr {int(ceil(double($base($group)) / $count))}]
        set width  [expr {max($width, [span $group [expr {[llength $members($group)] * $each}]])}]
        set height [expr {$height + $count * ([unit_width_at $group $count] + $row_extra)}]
    }
    set side [expr {max($width + $cell_extra, $height)}]
    if {$best eq "" || $side < [lindex $best 1]} {
        set best [list $target $side]
    }
}
set target [lindex $best 0]

# Unit counts and widths
foreach group $groups {
    set rows($group)       [fold_rows $group $target]
    set per_row($group)    [expr {int(ceil(double($base($group)) / $rows($group)))}]
    set unit_count($group) [expr {$per_row($group) * $rows($group)}]
    set unit_width($group) [snap [expr {$total_width($group) / $unit_count($group)}]]
}

# Both resistors share a row where it stays within the target width
set resistor_rows [expr {$resistor_span(nbias) + $array_gap + $resistor_span(pbias) > max($target, $least) \
                         ? {RBN RBP} : {{RBN RBP}}}]

# ==============================================================================
# Device cells
# ==============================================================================
# One cell per array and gate contact side, and a dummy without vias.
# Rail sources take no via either, because a Metal2 strip left alone on a
# short unit is under the area rule (M2.d).
foreach group $groups {
    set generator [expr {$array_type($group) eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set common [list w $unit_width($group) l $gate_length($group) nf 1 guard 0 doports 0]
    set source_vias [expr {[rail_group $group] ? 0 : 100}]
    set sides {}
    foreach device $members($group) {
        set direction [gate_direction $device $group]
        if {$direction ni $sides} { lappend sides $direction }
    }
    foreach direction $sides {
        set top [expr {$direction eq "up" ? 1 : 0}]
        device_cell charge_pump_${group}_$direction $generator [concat $common [list \
            topc $top botc [expr {1 - $top}] viasrc $source_vias viadrn 100 viagate 100]]
    }
    device_cell charge_pump_${group}_dummy $generator [concat $common [list \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]]
}

# Resistors stay straight, with bar 0 for CntB.h1.
foreach resistor {nbias pbias} {
    device_cell charge_pump_$resistor rppd [list \
        w $resistor_width($resistor) l $resistor_length($resistor) bar 0 guard 1 doports 0]
}

# A guard ring would turn the capacitor into a cap_rfcmim.
device_cell charge_pump_ccomp cap_cmim [list w $capacitor_width l $capacitor_length doports 0]

# ==============================================================================
# Device geometry
# ==============================================================================
# These follow the generator's rules for one finger: contact 0.16, diffusion
# surround 0.07, contact centre 0.19 from the gate, poly contact centre 0.22
# past the diffusion, Metal2 gate pad 0.145 either side of it.  Under
# 0.42 um of gate length the source and drain vias stop 0.105 um further in.
foreach group $groups {
    set length $gate_length($group)
    set width  $unit_width($group)
    set column($group)     [expr {$length / 2.0 + 0.19}]
    set half_diff($group)  [expr {$length / 2.0 + 0.34}]
    set pad_y($group)      [expr {$width / 2.0 + 0.22}]
    set line_low($group)   [expr {$width / 2.0 + 0.365 + $line_gap}]
    set line_high($group)  [expr {$line_low($group) + $line_width}]
    set band($group)       [expr {$line_high($group) + 0.1}]
    if {$length < 0.42} {
        set strip_end($group) [expr {$width / 2.0 - 0.135}]
    } else {
        set strip_end($group) [expr {$width / 2.0 - 0.03}]
    }
    set strip_half($group) [expr {$strip_end($group) - 0.055}]
    set comb_start($group) [expr {$strip_half($group) >= 0.35 ? 0.1 : -$strip_half($group)}]

    # Short strips are widened as far as the gap to the gate allows (M2.d)
    set strip [expr {min(max(0.2, 0.16 / (2.0 * $strip_end($group))), $length + 0.17)}]
    set strip_width($group) [expr {ceil($strip * 100.0) / 100.0}]
}

# The rppd outline: pSD 0.74 um past the body sideways and 1.17 um past its
# ends, terminal pads centred 0.24 um past the ends, the guard ring's Metal1
# 0.48 to 0.64 um past the body's side.
foreach resistor {nbias pbias} {
    set resistor_half_y($resistor) [expr {$resistor_width($resistor) / 2.0 + 0.74}]
    set resistor_band($resistor)   [expr {$resistor_half_y($resistor) + 0.4}]
    set terminal($resistor)        [expr {$resistor_length($resistor) / 2.0 + 0.24}]
    set terminal_half($resistor)   [expr {max($resistor_width($resistor) / 2.0 - 0.07, 0.2)}]
    set ring_inside($resistor)     [expr {$resistor_width($resistor) / 2.0 + 0.5}]
}
foreach {name key left right} $resistors {
    set resistor_key($name)  $key
    set resistor_nets($name) [list $left $right]
}

# ==============================================================================
# Floorplan
# ==============================================================================
# Each row's drains and gate lines reach the channel on their side through
# Metal3 combs and risers.  A channel holds Metal4 tracks in two halves, the
# lower one for the row below and the upper one for the row above, so that
# combs from both sides never share a column.  Metal5 trunks join the tracks
# of a net across channels.  nMOS rows have their drains up and pMOS rows
# down, so both switch pairs face the OUT channel between the regions.
set row_count 0
foreach entry $row_plan {
    if {$entry eq "capacitor"} {
        set row_kind($row_count)  capacitor
        set row_parts($row_count) CC
        set row_type($row_count)  n
        incr row_count
    } elseif {$entry eq "resistors"} {
        foreach row $resistor_rows {
            set row_kind($row_count)  resistors
            set row_parts($row_count) $row
            set row_type($row_count)  n
            incr row_count
        }
    } elseif {[llength $entry] == 1 && $array_fold($entry) eq "fold"} {
        for {set r 0} {$r < $rows($entry)} {incr r} {
            set row_kind($row_count)  units
            set row_parts($row_count) [list $entry]
            set row_fold($row_count)  $r
            set row_type($row_count)  $array_type($entry)
            incr row_count
        }
    } else {
        set row_kind($row_count)  units
        set row_parts($row_count) $entry
        set row_fold($row_count)  0
        set row_type($row_count)  $array_type([lindex $entry 0])
        incr row_count
    }
}
for {set i 0} {$i < $row_count} {incr i} {
    if {$row_type($i) eq "p"} {
        set first_p $i
        break
    }
}

# Channel and half that a row reaches in a direction
proc channel_of {row direction} {
    if {$direction eq "up"} {
        return [list [expr {$row + 1}] low]
    }
    return [list $row high]
}

# Track connections by column
proc connect {row direction net x} {
    lassign [channel_of $row $direction] channel half
    dict lappend ::track_columns [list $channel $half $net] $x
}

set track_columns [dict create]
set placements {}
set combs {}
set rails {}
set dummies {}
set stubs {}
set lines {}
set terminals {}
set straps {}
set row_width 0.0

# ------------------------------------------------------------------------------
# Unit sequences
# ------------------------------------------------------------------------------
# ABC CBA ABC, the next row from the other end
proc sequence {group fold} {
    set names $::members($group)
    set result {}
    if {$::array_order($group) eq "side"} {
        foreach name $names {
            lappend result {*}[lrepeat $::per_row($group) $name]
        }
        return $result
    }
    for {set k 0} {$k < $::per_row($group)} {incr k} {
        if {($k + $fold) % 2 == 0} {
            lappend result {*}$names
        } else {
            lappend result {*}[lreverse $names]
        }
    }
    return $result
}

foreach {name group gate drain source side} $devices {
    set next_unit($name) 0
}
foreach group $groups {
    set next_dummy($group) 0
}

# ------------------------------------------------------------------------------
# Rows, left to right
# ------------------------------------------------------------------------------
for {set i 0} {$i < $row_count} {incr i} {
    set widths {}
    if {$row_kind($i) eq "capacitor"} {
        lappend widths $capacitor_span
    } elseif {$row_kind($i) eq "resistors"} {
        foreach name $row_parts($i) {
            lappend widths $resistor_span($resistor_key($name))
        }
    } else {
        foreach group $row_parts($i) {
            set row_sequence($i,$group) [concat dummy [sequence $group $row_fold($i)] dummy]
            lappend widths [span $group [expr {[llength $row_sequence($i,$group)] - 2}]]
        }
    }
    set width [expr {[tcl::mathop::+ {*}$widths] + ([llength $widths] - 1) * $array_gap}]
    set row_width [expr {max($row_width, $width)}]
    set left [expr {-$width / 2.0}]
    set row_half($i) 0.0

    # Capacitor, the bottom plate (DUMP) up through Metal5 from its left
    # half and the top plate (DRIVE) through a TopMetal1 lead from its right
    if {$row_kind($i) eq "capacitor"} {
        set capacitor_x   [expr {$left + $capacitor_span / 2.0}]
        set capacitor_row $i
        set bottom_x      [expr {$capacitor_x - $capacitor_width / 4.0}]
        set top_x         [expr {$capacitor_x + $capacitor_width / 4.0}]
        lappend placements [list $i charge_pump_ccomp CC $capacitor_x 0]
        connect $i up DUMP $bottom_x
        connect $i up DRIVE $top_x
        set row_half($i) $capacitor_half
        continue
    }

    # Resistors, both terminals down to the channel below
    if {$row_kind($i) eq "resistors"} {
        foreach name $row_parts($i) part_width $widths {
            set key $resistor_key($name)
            set x [expr {$left + $part_width / 2.0}]
            lappend placements [list $i charge_pump_$key $name $x 90]
            foreach side {-1 1} net $resistor_nets($name) {
                set terminal_x [expr {$x + $side * $terminal($key)}]
                lappend terminals [list $i $terminal_x $key $net]
                connect $i down $net $terminal_x
            }
            lappend straps [list $i $x $key]
            set row_half($i) [expr {max($row_half($i), $resistor_band($key))}]
            set left [expr {$left + $part_width + $array_gap}]
        }
        continue
    }

    foreach group $row_parts($i) part_width $widths {
        set row_half($i) [expr {max($row_half($i), $band($group))}]
        set names   $row_sequence($i,$group)
        set first_x [expr {$left + $half_diff($group)}]
        set last_x  [expr {$first_x + ([llength $names] - 1) * $pitch($group)}]
        set gate_columns [dict create]
        set gate_owner   [dict create]

        for {set k 0} {$k < [llength $names]} {incr k} {
            set name [lindex $names $k]
            set x [expr {$first_x + $k * $pitch($group)}]
            if {$name eq "dummy"} {
                lappend placements [list $i charge_pump_${group}_dummy ${group}_dummy_$next_dummy($group) $x 0]
                lappend dummies [list $i $x $group]
                incr next_dummy($group)
                continue
            }
            set direction [gate_direction $name $group]
            lappend placements [list $i charge_pump_${group}_$direction ${name}_$next_unit($name) $x 0]
            incr next_unit($name)

            # Drain comb, then source comb or rail
            set drain_x  [expr {$x - $column($group)}]
            set source_x [expr {$x + $column($group)}]
            lappend combs [list $i $drain_x $drain_direction($group) $device_drain($name) $group]
            connect $i $drain_direction($group) $device_drain($name) $drain_x
            if {[rail_group $group]} {
                lappend rails [list $i $source_x $group]
            } else {
                lappend combs [list $i $source_x $source_direction($group) $device_source($name) $group]
                connect $i $source_direction($group) $device_source($name) $source_x
            }

            # Gate stub up or down to the line on its side
            lappend stubs [list $i $x $direction $group]
            set key [list $direction $device_gate($name)]
            dict lappend gate_columns $key $x
            if {![dict exists $gate_owner $key]} {
                dict set gate_owner $key $name
            }
        }

        # Gate lines, risers over the end dummies
        dict for {key xs} $gate_columns {
            lassign $key direction net
            set owner [dict get $gate_owner $key]
            if {$array_order($group) eq "side" && [lsearch -exact $members($group) $owner] > 0} {
                set riser $last_x
            } else {
                set riser $first_x
            }
            set low  [expr {min([tcl::mathfunc::min {*}$xs], $riser)}]
            set high [expr {max([tcl::mathfunc::max {*}$xs], $riser)}]
            lappend lines [list $i $direction $net $group $low $high $riser]
            connect $i $direction $net $riser
        }
        set left [expr {$left + $part_width + $array_gap}]
    }
}

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------
set content_half  [expr {$row_width / 2.0 + 0.5}]
set bar_inner     [expr {$content_half + $side_gap}]
set bar_outer     [expr {$bar_inner + $tap_width}]
set well_half     [expr {$bar_outer + $well_margin}]
set x1            [expr {$well_half + $ring_gap + $ring_width}]
set x0            [expr {-$x1}]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# Metal5 trunks for nets on several tracks, near their middle column
proc slot_of {channel half} {
    return [expr {2 * $channel + ($half eq "high")}]
}

set net_slots   [dict create]
set net_columns [dict create]
dict for {key xs} $track_columns {
    lassign $key channel half net
    dict lappend net_slots $net [slot_of $channel $half]
    dict lappend net_columns $net {*}$xs
}

set trunk_nets {}
dict for {net slots} $net_slots {
    if {[llength $slots] > 1} {
        set low  [tcl::mathfunc::min {*}$slots]
        set high [tcl::mathfunc::max {*}$slots]
        lappend trunk_nets [list $net [expr {$high - $low}] $low $high]
    }
}

set positions {}
set limit [expr {floor($content_half - 0.5)}]
for {set x [expr {-$limit}]} {$x <= $limit} {set x [expr {$x + $trunk_pitch}]} {
    lappend positions $x
}
set taken {}
foreach entry [lsort -real -decreasing -index 1 $trunk_nets] {
    lassign $entry net length low high
    set columns [dict get $net_columns $net]
    set middle  [expr {[tcl::mathop::+ {*}$columns] / [llength $columns]}]
    set ranked  [lsort -real -index 1 [lmap x $positions {list $x [expr {abs($x - $middle)}]}]]
    set trunk_x($net) ""
    foreach candidate $ranked {
        set x [lindex $candidate 0]
        # The capacitor's own trunks keep clear of both of its Metal5 risers
        if {$net in {DRIVE DUMP} && abs($x - $capacitor_x) < $capacitor_span / 2.0 + 1.0} {
            continue
        }
        set free 1
        foreach used $taken {
            lassign $used used_x used_low used_high
            if {$used_x == $x && $low <= $used_high + 1 && $high >= $used_low - 1} {
                set free 0
                break
            }
        }
        if {$free} {
            set trunk_x($net) $x
            lappend taken [list $x $low $high]
            break
        }
    }
    if {$trunk_x($net) eq ""} {
        puts stderr "charge_pump.tcl: no free trunk position for $net in a cell $row_width um wide"
        exit 1
    }
    dict for {key xs} $track_columns {
        if {[lindex $key 2] eq $net} {
            dict lappend track_columns $key $trunk_x($net)
        }
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# Pins on the lowest track, tracks packed by left end
foreach port $ports {
    if {[dict exists $net_slots $port]} {
        set pin_slot($port) [tcl::mathfunc::min {*}[dict get $net_slots $port]]
    }
}

set intervals [dict create]
dict for {key xs} $track_columns {
    lassign $key channel half net
    set low  [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
    if {[info exists pin_slot($net)] && $pin_slot($net) == [slot_of $channel $half]} {
        set low $x0
    }
    set high [expr {max($high, $low + 1.0)}]
    dict lappend intervals [list $channel $half] [list $net $low $high]
}

for {set i 0} {$i <= $row_count} {incr i} {
    set levels($i,low)  0
    set levels($i,high) 0
}
dict for {key entries} $intervals {
    lassign $key channel half
    set ends {}
    foreach entry [lsort -real -index 1 $entries] {
        lassign $entry net low high
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $track_space > $low} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $level $high
        }
        set track_level($channel,$half,$net) $level
        set track_span($channel,$half,$net)  [list $low $high]
    }
    set levels($channel,$half) [llength $ends]
}

# ------------------------------------------------------------------------------
# Heights, bottom up
# ------------------------------------------------------------------------------
# Channel 0 holds the guard ring, the top one the VDD ntap bar, the one
# between the regions the NWell edge and the others a tap bar.
set y 0.0
for {set i 0} {$i <= $row_count} {incr i} {
    set tracks [expr {($levels($i,low) + $levels($i,high)) * $track_pitch}]
    set channel_y0($i) $y
    if {$i == 0} {
        set tap_type($i)  ring
        set tap_y($i)     [expr {$ring_width / 2.0}]
        set y [expr {$y + $ring_width + 0.4 + $tracks}]
    } elseif {$i == $row_count} {
        set tap_type($i)  ntap
        set tap_y($i)     [expr {$y + $tracks + 0.4 + $tap_width / 2.0}]
        set well_top      [expr {$tap_y($i) + $tap_width / 2.0 + $well_margin}]
        set y [expr {$well_top + $ring_gap + $ring_width}]
    } else {
        set tap_type($i)  [expr {$i < $first_p ? "ptap" : $i == $first_p ? "none" : "ntap"}]
        set y [expr {$y + max($tracks + 0.4, $tap_type($i) eq "none" ? 1.0 : $tap_width + 0.8)}]
        set tap_y($i)     [expr {($channel_y0($i) + $y) / 2.0}]
    }
    set channel_y1($i) $y
    if {$i < $row_count} {
        set row_y($i) [expr {$y + $row_half($i)}]
        set y [expr {$y + 2.0 * $row_half($i)}]
    }
}
set height $y
set well_bottom $tap_y($first_p)

proc track_y {channel half net} {
    set level $::track_level($channel,$half,$net)
    if {$half eq "low"} {
        return [expr {$::channel_y0($channel) + ($level + 0.5) * $::track_pitch}]
    }
    return [expr {$::channel_y1($channel) - ($level + 0.5) * $::track_pitch}]
}

# Via on a row's track, far edge returned
proc reach_track {row direction net x} {
    lassign [channel_of $row $direction] channel half
    set y [track_y $channel $half $net]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$direction eq "up"} {
        return [expr {$y + $::track_width / 2.0}]
    }
    return [expr {$y - $::track_width / 2.0}]
}

proc side_tap {row direction} {
    return $::tap_y([lindex [channel_of $row $direction] 0])
}

# ==============================================================================
# Top cell
# ==============================================================================
cellname create charge_pump
load charge_pump

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generator centres a cell on its bounding box, and a single gate contact
# makes the poly 0.19 um longer on its side, so such a cell is placed
# 0.095 um towards its contact to keep the diffusion on the row's centre.
foreach entry $placements {
    lassign $entry row cell name x orientation
    set y $row_y($row)
    if {[string match *_up $cell]} {
        set y [expr {$y + 0.095}]
    } elseif {[string match *_down $cell]} {
        set y [expr {$y - 0.095}]
    }
    place_named $cell $name $x $y $orientation
}

# ------------------------------------------------------------------------------
# Guard ring, tap bars and NWell
# ------------------------------------------------------------------------------
guard_ring $x0 0 $x1 $height $ring_width

set ntap_low ""
for {set i 1} {$i <= $row_count} {incr i} {
    set y0 [expr {$tap_y($i) - $tap_width / 2.0}]
    set y1 [expr {$tap_y($i) + $tap_width / 2.0}]
    if {$tap_type($i) eq "ptap"} {
        tap_bar psd psc $x0 $y0 $x1 $y1
    } elseif {$tap_type($i) eq "ntap"} {
        tap_bar nsd nsc [expr {-$bar_outer}] $y0 $bar_outer $y1
        if {$ntap_low eq ""} { set ntap_low $y0 }
    }
}
set ntap_high [expr {$tap_y($row_count) + $tap_width / 2.0}]
tap_bar nsd nsc [expr {-$bar_outer}] $ntap_low [expr {-$bar_inner}] $ntap_high
tap_bar nsd nsc $bar_inner $ntap_low $bar_outer $ntap_high
rect nwell [expr {-$well_half}] $well_bottom $well_half $well_top

# ------------------------------------------------------------------------------
# Dummies and rail sources
# ------------------------------------------------------------------------------
# A dummy's gate, source and drain are joined on Metal1 by a bar across
# each gate contact, and the bar on its source side runs on to the tap
# bar.  The diffusion between keeps only the thin strips, because a wide
# box there beside the next unit's strip would need 0.6 um (M1.f).
foreach entry $dummies {
    lassign $entry row x group
    set direction $source_direction($group)
    set y      $row_y($row)
    set half   [expr {$half_diff($group) - 0.02}]
    set inner  [expr {$unit_width($group) / 2.0 - 0.3}]
    set outer  [expr {$pad_y($group) + 0.105}]
    set toward [expr {$direction eq "down" ? -1 : 1}]
    foreach sign {-1 1} {
        rect m1 [expr {$x - $half}] [expr {$y + min($sign * $inner, $sign * $outer)}] \
                [expr {$x + $half}] [expr {$y + max($sign * $inner, $sign * $outer)}]
    }
    set tap [side_tap $row $direction]
    set start [expr {$y + $toward * $inner}]
    rect m1 [expr {$x - $half}] [expr {min($start, $tap)}] [expr {$x + $half}] [expr {max($start, $tap)}]
}
foreach entry $rails {
    lassign $entry row x group
    set tap [side_tap $row $source_direction($group)]
    rect m1 [expr {$x - 0.13}] [expr {min($tap, $row_y($row))}] \
            [expr {$x + 0.13}] [expr {max($tap, $row_y($row))}]
}

# ------------------------------------------------------------------------------
# Combs
# ------------------------------------------------------------------------------
foreach entry $combs {
    lassign $entry row x direction net group
    set y $row_y($row)
    if {$strip_width($group) > 0.2} {
        rect m2 [expr {$x - $strip_width($group) / 2.0}] [expr {$y - $strip_end($group)}] \
                [expr {$x + $strip_width($group) / 2.0}] [expr {$y + $strip_end($group)}]
    }
    set end [reach_track $row $direction $net $x]
    if {$direction eq "up"} {
        rect via2 [expr {$x - 0.1}] [expr {$y + $comb_start($group)}] \
                  [expr {$x + 0.1}] [expr {$y + $strip_half($group)}]
        rect m3   [expr {$x - 0.1}] [expr {$y + $comb_start($group) - 0.06}] [expr {$x + 0.1}] $end
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$y - $strip_half($group)}] \
                  [expr {$x + 0.1}] [expr {$y - $comb_start($group)}]
        rect m3   [expr {$x - 0.1}] $end [expr {$x + 0.1}] [expr {$y - $comb_start($group) + 0.06}]
    }
}

# ------------------------------------------------------------------------------
# Gate stubs, lines and risers
# ------------------------------------------------------------------------------
foreach entry $stubs {
    lassign $entry row x direction group
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set pad  [expr {$row_y($row) + $sign * $pad_y($group)}]
    set line [expr {$row_y($row) + $sign * $line_high($group)}]
    rect m2 [expr {$x - 0.1}] [expr {min($pad, $line)}] [expr {$x + 0.1}] [expr {max($pad, $line)}]
}
foreach entry $lines {
    lassign $entry row direction net group low high riser
    set sign   [expr {$direction eq "up" ? 1 : -1}]
    set near   [expr {$row_y($row) + $sign * $line_low($group)}]
    set far    [expr {$row_y($row) + $sign * $line_high($group)}]
    set middle [expr {($near + $far) / 2.0}]
    rect m2   [expr {$low - 0.25}] [expr {min($near, $far)}] [expr {$high + 0.25}] [expr {max($near, $far)}]
    rect via2 [expr {$riser - 0.1}] [expr {$middle - 0.1}] [expr {$riser + 0.1}] [expr {$middle + 0.1}]
    set end [reach_track $row $direction $net $riser]
    set start [expr {$middle - $sign * 0.16}]
    rect m3 [expr {$riser - 0.1}] [expr {min($start, $end)}] [expr {$riser + 0.1}] [expr {max($start, $end)}]
}

# ------------------------------------------------------------------------------
# Resistor terminals and straps
# ------------------------------------------------------------------------------
# The terminal pad of a narrow resistor is under the Metal2 area rule
# (M2.d), so it is grown to 0.4 um square.
foreach entry $terminals {
    lassign $entry row x key net
    set y $row_y($row)
    set half $terminal_half($key)
    rect m2   [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}]   [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3   [expr {$x - 0.1}] [reach_track $row down $net $x] [expr {$x + 0.1}] [expr {$y + 0.16}]
}
foreach entry $straps {
    lassign $entry row x key
    rect m1 [expr {$x - 0.3}] [side_tap $row down] [expr {$x + 0.3}] [expr {$row_y($row) - $ring_inside($key)}]
}

# ------------------------------------------------------------------------------
# Capacitor plates
# ------------------------------------------------------------------------------
# Each plate rises on Metal5 to its track in the channel above.  The top
# plate's lead leaves the MIM on TopMetal1 to a Metal5 pad clear of the
# bottom plate's frame.
set capacitor_y [expr {$row_y($capacitor_row)}]
set frame_top   [expr {$capacitor_y + $capacitor_length / 2.0 + $frame_reach}]
set lead_y      [expr {$frame_top + $pad_gap + $pad_half}]
set dump_y      [track_y [expr {$capacitor_row + 1}] low DUMP]
set drive_y     [track_y [expr {$capacitor_row + 1}] low DRIVE]
rect m5 [expr {$bottom_x - $trunk_width / 2.0}] [expr {$frame_top - 0.2}] \
        [expr {$bottom_x + $trunk_width / 2.0}] [expr {$dump_y + 0.3}]
rect via4 [expr {$bottom_x - 0.1}] [expr {$dump_y - 0.1}] [expr {$bottom_x + 0.1}] [expr {$dump_y + 0.1}]
rect m6 [expr {$top_x - $lead_half}] [expr {$capacitor_y + $capacitor_length / 2.0 - 2.0 * $lead_half}] \
        [expr {$top_x + $lead_half}] [expr {$lead_y + $lead_half}]
top_via $top_x $lead_y $lead_half
rect m5 [expr {$top_x - $pad_half}] [expr {$lead_y - $pad_half}] [expr {$top_x + $pad_half}] [expr {$lead_y + $pad_half}]
rect m5 [expr {$top_x - $trunk_width / 2.0}] $lead_y [expr {$top_x + $trunk_width / 2.0}] [expr {$drive_y + 0.3}]
rect via4 [expr {$top_x - 0.1}] [expr {$drive_y - 0.1}] [expr {$top_x + 0.1}] [expr {$drive_y + 0.1}]

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------
dict for {key xs} $track_columns {
    lassign $key channel half net
    lassign $track_span($channel,$half,$net) low high
    set y [track_y $channel $half $net]
    rect m4 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
    if {[info exists trunk_x($net)]} {
        lappend trunk_rows($net) $y
        rect via4 [expr {$trunk_x($net) - 0.1}] [expr {$y - 0.1}] [expr {$trunk_x($net) + 0.1}] [expr {$y + 0.1}]
    }
}
foreach net [array names trunk_rows] {
    set low  [expr {[tcl::mathfunc::min {*}$trunk_rows($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$trunk_rows($net)] + 0.3}]
    rect m5 [expr {$trunk_x($net) - $trunk_width / 2.0}] $low [expr {$trunk_x($net) + $trunk_width / 2.0}] $high
}

# ------------------------------------------------------------------------------
# VDD track
# ------------------------------------------------------------------------------
# Metal4 over the top ntap bar, with stacks down to it at stack_pitch
set vdd_y $tap_y($row_count)
rect m4 $x0 [expr {$vdd_y - $stack_half}] $bar_outer [expr {$vdd_y + $stack_half}]
set stacks [expr {max(1, int(floor(2.0 * $content_half / $stack_pitch)))}]
for {set k 0} {$k <= $stacks} {incr k} {
    stack [expr {-$content_half + $k * 2.0 * $content_half / $stacks}] $vdd_y $stack_half 1 4
}

# ==============================================================================
# Pins
# ==============================================================================
set left [expr {$x0 + $pin_length}]
foreach port {UP UPB DN DNB OUT IREF} index {1 2 3 4 5 6} {
    set slot $pin_slot($port)
    set channel [expr {$slot / 2}]
    set half [expr {$slot % 2 ? "high" : "low"}]
    set y [track_y $channel $half $port]
    pin $port $index m4 $x0 [expr {$y - $track_width / 2.0}] $left [expr {$y + $track_width / 2.0}]
}
pin VDD 7 m4 $x0 [expr {$vdd_y - $stack_half}] $left [expr {$vdd_y + $stack_half}]
pin VSS 8 m1 $x0 0 $left $ring_width

# ==============================================================================
# Output
# ==============================================================================
puts [format "charge_pump: %.2f um x %.2f um" [expr {$x1 - $x0}] $height]
write_output
quit -noprompt
