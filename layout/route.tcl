# ============================================================================
# route.tcl            pins, tracks, trunks, drawing and output of a block
# ============================================================================
# Sourced by a block script once its rows are built (see rows.tcl). It reads
# the globals rows, ports, shielded, guarded, quiet_channels, partner,
# channel_one, even_channels, edge_ports, trunk_want and top, and writes
# $out/$top.gds with the .mag files of the block and its generator cells.

if {![info exists even_channels]} {set even_channels {}}
# ----------------------------------------------------------------------------
# Pins and trunks
# ----------------------------------------------------------------------------
set xmin 1e9
set xmax -1e9
for {set c 0} {$c < $channels} {incr c} {
    set pins($c) {}
    foreach device [lindex $rows $c 1] {
        set half [slot_half $device]
        set xmin [expr {min($xmin, [dict get $device x] - $half)}]
        set xmax [expr {max($xmax, [dict get $device x] + $half)}]
        foreach pin [device_pins $device] {
            lassign $pin x dy net
            lappend pins($c) $pin
            dict lappend pin_x $net $x
            dict set used $net $c 1
        }
    }
}

# Supply trunks at both edges
set trunks [dict create]
set edge [expr {int(ceil($xmax / $trunk_pitch)) + 2}]
foreach net {VDD VSS} offset {0 1} {
    set range [list 0 [expr {$channels - 1}]]
    take_trunk $net [expr {-$edge - $offset}] $range
    take_trunk $net [expr {$edge + $offset}] $range
}

# Signal trunks near the middle of their pins, channel 2 mirroring channel 1.
# A port listed in edge_ports gets a trunk that runs on to the block's top or
# bottom edge, for the macro's wires to land on.
set order {}
foreach net [dict keys $pin_x] {
    if {$net in {VDD VSS}} continue
    if {[dict size [dict get $used $net]] > 1 || [info exists edge_ports($net)]} {lappend order $net}
}
foreach net $order {
    if {[dict exists $trunks $net]} continue
    set span [used_span $net]
    if {[info exists edge_ports($net)]} {
        if {$edge_ports($net) eq "top"} {
            set span [list 0 [lindex $span 1]]
        } else {
            set span [list [lindex $span 0] [expr {$channels - 1}]]
        }
    }
    set sum 0
    foreach x [dict get $pin_x $net] {set sum [expr {$sum + $x}]}
    set want [expr {round($sum / [llength [dict get $pin_x $net]] / $trunk_pitch)}]
    # a block may name the slot of a trunk that the macro wiring lands on
    if {[info exists trunk_want($net)]} {set want $trunk_want($net)}
    set twin ""
    if {[info exists partner($net)] && $partner($net) in $order} {set twin $partner($net)}
    set guard [expr {$net in $guarded ? 1 : 0}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set free 1
        for {set k -$guard} {$k <= $guard} {incr k} {
            if {![slot_free [expr {$slot + $k}] $span]} {set free 0}
            if {$twin ne "" && (abs($slot) <= $guard || ![slot_free [expr {-$slot - $k}] $span])} {set free 0}
        }
        if {$free} break
    }
    take_trunk $net $slot $span
    if {$twin ne ""} {take_trunk $twin [expr {-$slot}] $span}
    if {$guard} {
        foreach k {-1 1} {
            take_trunk VSS [expr {$slot + $k}] $span
            take_trunk VSS [expr {-$slot - $k}] $span
        }
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Each shielded group gets a track of its own between grounded tracks, and
# neighbouring groups share a grounded track. In the channels that a block
# lists in quiet_channels no line swings, and the groups run there as any
# other net. The other nets are packed from the left, nets that do not
# overlap sharing a track, and a net of channel 1 shares its track with its
# channel 2 twin.
proc lane_fits {lane group} {
    global track_gap
    foreach item $group {
        foreach taken $lane {
            if {[lindex $item 1] < [lindex $taken 2] + $track_gap &&
                [lindex $taken 1] < [lindex $item 2] + $track_gap} {return 0}
        }
    }
    return 1
}

if {![info exists quiet_channels]} {set quiet_channels {}}
for {set c 0} {$c < $channels} {incr c} {
    set lanes {}
    set nets {}
    foreach pin $pins($c) {
        if {[lindex $pin 2] ni $nets} {lappend nets [lindex $pin 2]}
    }
    set ground [list [list VSS {*}[extent VSS $c]]]
    set fixed VSS
    foreach group [expr {$c in $quiet_channels ? {} : $shielded}] {
        set lane {}
        foreach net $group {
            if {$net in $nets} {lappend lane [list $net {*}[extent $net $c]]}
        }
        if {$lane eq ""} continue
        lappend fixed {*}$group
        if {$lanes eq ""} {lappend lanes $ground}
        lappend lanes $lane $ground
    }
    if {$lanes ne ""} {
        set nets [lmap net $nets {expr {$net in $fixed ? [continue] : $net}}]
    }
    set groups {}
    foreach net $nets {
        if {[info exists partner($net)] && $partner($net) in $nets} {
            if {[info exists channel_one($net)]} {
                set group [list [list $net {*}[extent $net $c]] [list $partner($net) {*}[extent $partner($net) $c]]]
                if {[lane_fits [lrange $group 0 0] [lrange $group 1 1]]} {
                    lappend groups $group
                    continue
                }
            } elseif {[lane_fits [list [list $partner($net) {*}[extent $partner($net) $c]]] \
                    [list [list $net {*}[extent $net $c]]]]} {
                continue
            }
        }
        lappend groups [list [list $net {*}[extent $net $c]]]
    }
    foreach group [lsort -real -index {0 1} $groups] {
        set placed 0
        for {set k 0} {$k < [llength $lanes] && !$placed} {incr k} {
            set lane [lindex $lanes $k]
            if {[lindex $lane 0 0] ni $fixed && [lane_fits $lane $group]} {
                lset lanes $k [concat $lane $group]
                set placed 1
            }
        }
        if {!$placed} {lappend lanes $group}
    }
    set tracks($c) $lanes
}

# The channels that the block lists in even_channels get one height, so the
# rows between them are evenly spaced.
set most 0
foreach c $even_channels {set most [expr {max($most, [llength $tracks($c)])}]}
foreach c $even_channels {
    while {[llength $tracks($c)] < $most} {lappend tracks($c) {}}
}

# ----------------------------------------------------------------------------
# Heights, top down: a channel, then its row
# ----------------------------------------------------------------------------
set y 0
set track_y [dict create]
for {set c 0} {$c < $channels} {incr c} {
    set lanes_y($c) {}
    foreach lane $tracks($c) {
        set y [expr {$y - ($lanes_y($c) eq "" ? $channel_margin : $track_pitch)}]
        lappend lanes_y($c) $y
        foreach item $lane {
            if {![dict exists $track_y $c [lindex $item 0]]} {dict set track_y $c [lindex $item 0] $y}
        }
    }
    set half 0
    foreach device [lindex $rows $c 1] {set half [expr {max($half, [dict get $device hy])}]}
    set row_half($c) $half
    set row_y($c) [expr {$y - $channel_margin - $half}]
    set y [expr {$row_y($c) - $half}]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
set count 0
for {set c 0} {$c < $channels} {incr c} {
    lassign [lindex $rows $c] well devices
    set yc $row_y($c)

    # Devices, with the wells of a pfet row joined
    set x1 1e9
    set x2 -1e9
    foreach device $devices {
        draw_device $device $yc
        incr count
        set x1 [expr {min($x1, [dict get $device x] - [dict get $device hx])}]
        set x2 [expr {max($x2, [dict get $device x] + [dict get $device hx])}]
    }
    if {$well eq "p"} {
        rect nwell $x1 [expr {$yc - $row_half($c)}] $x2 [expr {$yc + $row_half($c)}]
    }

    # Pin columns up to their track
    foreach pin $pins($c) {
        lassign $pin x dy net
        set ty [dict get $track_y $c $net]
        rect m1 [expr {$x - 0.085}] [expr {$yc + $dy}] [expr {$x + 0.085}] $ty
        via via1 $x $ty
    }

    # Tracks and their vias to the trunks
    foreach lane $tracks($c) ty $lanes_y($c) {
        foreach item $lane {
            lassign $item net x1 x2
            rect m2 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
            if {![dict exists $trunks $net]} continue
            foreach trunk [dict get $trunks $net] {
                lassign $trunk tx first last
                if {$first <= $c && $c <= $last && $x1 < $tx && $tx < $x2} {
                    via via2 $tx $ty
                    lappend trunk_y($net,$tx) $ty
                }
            }
        }
    }
}

# Trunks from the first to the last track they meet
dict for {net list} $trunks {
    foreach trunk $list {
        set tx [lindex $trunk 0]
        if {[info exists edge_ports($net)]} {
            lappend trunk_y($net,$tx) [expr {$edge_ports($net) eq "top" ? -0.4 : $y + 0.2}]
        }
        set ys [lsort -real $trunk_y($net,$tx)]
        set trunk_y($net,$tx) $ys
        rect m3 [expr {$tx - $trunk_width / 2}] [expr {[lindex $ys 0] - 0.19}] \
            [expr {$tx + $trunk_width / 2}] [expr {[lindex $ys end] + 0.19}]
    }
}

# Shapes of the block outside its rows, once the trunks are drawn
if {[llength [info procs draw_outside_rows]]} {draw_outside_rows}

# ----------------------------------------------------------------------------
# Ports, on a trunk or else on a track
# ----------------------------------------------------------------------------
foreach net $ports {
    if {[dict exists $trunks $net]} {
        set tx [lindex [dict get $trunks $net] 0 0]
        set ys $trunk_y($net,$tx)
        square m3 $tx [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}] 0.15
        label $net c m3
    } else {
        set c [lsearch -exact [lmap c [lsort -integer [array names tracks]] {dict exists $track_y $c $net}] 1]
        set x1 [lindex [extent $net $c] 0]
        rect m2 $x1 [expr {[dict get $track_y $c $net] - 0.1}] [expr {$x1 + 0.3}] [expr {[dict get $track_y $c $net] + 0.1}]
        label $net c m2
    }
    port make
}

# ----------------------------------------------------------------------------
# Port wires for the level above
# ----------------------------------------------------------------------------
# $top.pins lists the outline, then every trunk (m3, vertical) and track (m2,
# horizontal) of each port, so the macro script can land on any of them, and
# the trunks of the inner nets as obstructions.
select top cell
set pin_file [open $out/$top.pins w]
puts $pin_file "bbox [lmap v [box values] {format %.3f [expr {$v * $i2u}]}]"
foreach net $ports {
    if {[dict exists $trunks $net]} {
        foreach trunk [dict get $trunks $net] {
            set tx [lindex $trunk 0]
            set ys $trunk_y($net,$tx)
            puts $pin_file [format "%s m3 %.3f %.3f %.3f" $net $tx [expr {[lindex $ys 0] - 0.19}] [expr {[lindex $ys end] + 0.19}]]
        }
    }
    for {set c 0} {$c < $channels} {incr c} {
        foreach lane $tracks($c) ty $lanes_y($c) {
            foreach item $lane {
                lassign $item name x1 x2
                if {$name eq $net} {puts $pin_file [format "%s m2 %.3f %.3f %.3f" $net $ty $x1 $x2]}
            }
        }
    }
}
dict for {net list} $trunks {
    if {$net in $ports} continue
    foreach trunk $list {
        set tx [lindex $trunk 0]
        set ys $trunk_y($net,$tx)
        puts $pin_file [format "obstruction m3 %.3f %.3f %.3f" $tx [expr {[lindex $ys 0] - 0.19}] [expr {[lindex $ys end] + 0.19}]]
    }
}
# Areas that the macro wiring must keep off, listed by the block
if {[info exists keepouts]} {
    foreach area $keepouts {puts $pin_file [format "keepout %.3f %.3f %.3f %.3f" {*}$area]}
}
close $pin_file

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
puts "$top: $count devices, [format %.1f [expr {$xmax - $xmin}]] x [format %.1f [expr {-$y}]] um"
gds write $out/$top.gds
set here [pwd]
cd $out
set names $top
foreach key [array names cells] {lappend names [lindex $cells($key) 0]}
writeall force {*}$names
cd $here
quit -noprompt
