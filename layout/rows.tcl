# ============================================================================
# rows.tcl             device rows from the kit's generators
# ============================================================================
# Sourced by each block script after it sets top, its size and kind tables,
# its ports and its shielded groups. A block is rows of generator devices;
# route.tcl then wires them. Procedures here build a row, give each device
# its pins and draw it.

# ----------------------------------------------------------------------------
# Routing grid, um
# ----------------------------------------------------------------------------
# Pins leave each device on metal1 columns, nets run on metal2 tracks in the
# channel above each row and on metal3 trunks from channel to channel.
# The escape of 0.25 keeps two via pads of one net on one track 0.14 apart on
# the smallest device. Tracks are as wide as the via pads, so pads that sit
# close on one track leave no notch.
set escape         0.25
set column_gap     0.6
set track_pitch    0.6
set track_width    0.38
set track_gap      0.8
set trunk_pitch    0.8
set trunk_width    0.3
set channel_margin 0.8

# Generator geometry: ring centre to cell edge, gate contact above the channel
set ring_margin    0.265
set gate_contact   {n 0.275 p 0.32}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] paint.tcl]

proc via {cut x y} {
    if {$cut eq "via1"} {
        square via1 $x $y 0.13
        square m1 $x $y 0.18
        square m2 $x $y 0.18
    } else {
        square via2 $x $y 0.14
        square m2 $x $y 0.19
        square m3 $x $y 0.19
    }
}

# One generator cell for each type and size, with its half width and height
proc generated_cell {key generator params} {
    global cells top i2u
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell $generator {*}$params]
        load $name
        select top cell
        lassign [box values] x1 y1 x2 y2
        set cells($key) [list $name [expr {$x2 * $i2u}] [expr {$y2 * $i2u}]]
        load $top
    }
    return $cells($key)
}

proc device_cell {type w l} {
    generated_cell "$type $w $l" sky130::sky130_fd_pr__${type}fet_01v8 \
        [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 1]
}

proc net_name {template channel index} {
    global alias
    set net [string map [list # $channel % $index] $template]
    if {[info exists alias($net)]} {set net $alias($net)}
    return $net
}

# A device as a dict; flip puts the drain on the east side
proc make_device {entry flip} {
    global kind size partner channel_one
    lassign $entry name channel index
    lassign $kind($name) type key drain gate source
    lassign $size($key) w l
    set nets {}
    foreach template [list $drain $gate $source] {
        set net [net_name $template $channel $index]
        if {[string match *#* $template] && $channel > 0} {
            set twin [net_name $template [expr {3 - $channel}] $index]
            if {$twin ne $net} {set partner($net) $twin}
            if {$channel == 1} {set channel_one($net) 1}
        }
        lappend nets $net
    }
    lassign [device_cell $type $w $l] cell hx hy
    return [dict create type $type w $w l $l nets $nets flip $flip x 0 \
        cell $cell hx $hx hy $hy]
}

proc slot_half {device} {
    global escape column_gap ring_margin
    expr {[dict get $device hx] - $ring_margin + $escape + $column_gap / 2.0}
}

proc build_row {left axis} {
    set middle {}
    set width 0
    foreach entry $axis {
        set device [make_device $entry 0]
        lappend middle $device
        set width [expr {$width + 2 * [slot_half $device]}]
    }
    set devices {}
    set x [on_grid [expr {-$width / 2.0}]]
    foreach device $middle {
        set half [slot_half $device]
        lappend devices [dict replace $device x [expr {$x + $half}]]
        set x [expr {$x + 2 * $half}]
    }
    set x [on_grid [expr {-$width / 2.0}]]
    foreach entry [lreverse $left] {
        set device [make_device $entry 0]
        set half [slot_half $device]
        set x [expr {$x - $half}]
        lappend devices [dict replace $device x $x]
        lassign $entry name channel index
        set twin [list $name [expr {$channel > 0 ? 3 - $channel : 0}] $index]
        lappend devices [dict replace [make_device $twin 1] x [expr {-$x}]]
        set x [expr {$x - $half}]
    }
    return $devices
}

# Pins as x, start above the row's centre line, net
proc device_pins {device} {
    global escape ring_margin gate_contact
    dict with device {
        lassign $nets drain gate source
        set column [expr {$hx - $ring_margin + $escape}]
        set gate_y [expr {$w / 2.0 + [dict get $gate_contact $type]}]
        set body [expr {$type eq "p" ? "VDD" : "VSS"}]
        set side [expr {$flip ? -1 : 1}]
        return [list \
            [list [expr {$x - $side * $column}] -0.115 $drain] \
            [list [expr {$x + $side * $column}] -0.115 $source] \
            [list $x [expr {$gate_y - 0.115}] $gate] \
            [list [expr {$x + $side * [on_grid [expr {$column / 2.0}]]}] \
                [expr {$hy - $ring_margin - 0.145}] $body]]
    }
}

# The device, its drain and source jogs, and a contact on its guard ring
proc draw_device {device yc} {
    global escape ring_margin gate_contact
    dict with device {
        getcell $cell child 0 0 parent [um $x] [um $yc]
        set column [expr {$hx - $ring_margin + $escape}]
        set strip [expr {$l / 2.0 + 0.145}]
        foreach side {-1 1} {
            rect m1 [expr {$x + $side * ($column + 0.085)}] [expr {$yc - 0.115}] \
                [expr {$x + $side * $strip}] [expr {$yc + 0.115}]
        }

        # The unused lower gate contact is widened to metal1's minimum area.
        set gate_y [expr {$yc - $w / 2.0 - [dict get $gate_contact $type]}]
        rect m1 [expr {$x - 0.2}] [expr {$gate_y - 0.115}] [expr {$x + 0.2}] [expr {$gate_y + 0.115}]

        set ring_y [expr {$yc + $hy - $ring_margin}]
        set xb [expr {$x + ($flip ? -1 : 1) * [on_grid [expr {$column / 2.0}]]}]
        square mcon $xb $ring_y 0.085
        rect m1 [expr {$xb - 0.115}] [expr {$ring_y - 0.145}] [expr {$xb + 0.115}] [expr {$ring_y + 0.145}]
    }
}

proc used_span {net} {
    global used
    set list [lsort -integer [dict keys [dict get $used $net]]]
    return [list [lindex $list 0] [lindex $list end]]
}

proc slot_free {slot span} {
    global trunk_slots
    if {![info exists trunk_slots($slot)]} {return 1}
    foreach taken $trunk_slots($slot) {
        if {[lindex $span 0] <= [lindex $taken 1] && [lindex $taken 0] <= [lindex $span 1]} {return 0}
    }
    return 1
}

proc take_trunk {net slot span} {
    global trunk_slots trunks trunk_pitch
    lappend trunk_slots($slot) $span
    dict lappend trunks $net [list [expr {$slot * $trunk_pitch}] {*}$span]
}

# Left and right end of a net's track in a channel, pads included
proc extent {net channel} {
    global pins trunks
    set xs {}
    foreach pin $pins($channel) {
        if {[lindex $pin 2] eq $net} {lappend xs [lindex $pin 0]}
    }
    if {[dict exists $trunks $net]} {
        foreach trunk [dict get $trunks $net] {
            lassign $trunk x first last
            if {$first <= $channel && $channel <= $last} {lappend xs $x}
        }
    }
    set xs [lsort -real $xs]
    return [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
}

# ----------------------------------------------------------------------------
# Start of the block named by the global top
# ----------------------------------------------------------------------------
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
load $top
box values 0 0 1um 1um
set i2u [expr {1.0 / [lindex [box values] 2]}]
