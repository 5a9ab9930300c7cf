# ============================================================================
# pwcdc_frontend.tcl   frontend layout from the kit's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes, width and length in um
# ----------------------------------------------------------------------------
array set size {
    src     {14   9}
    cas     {4    1}
    logic   {0.42 0.15}
    switch  {1    0.15}
    dac     {0.42 18}
    reset   {0.7  0.15}
    trim_n  {0.42 0.5}
    trim_p  {0.42 1}
    m1      {1    2.3}
    m2      {4    0.5}
    m3      {1.4  2}
    m4      {1    0.5}
    m5      {1    0.5}
    m6      {0.42 0.5}
    m7      {0.42 0.15}
    m8      {0.84 0.15}
    m9      {1.2  4}
}

# ----------------------------------------------------------------------------
# Device kinds: type, size, drain, gate, source
# ----------------------------------------------------------------------------
# In net names # is the channel and % the index. Every body is on VDD or VSS.
array set kind {
    src      {p src    a#      PB      VDD}
    src_dmy  {p src    VDD     VDD     VDD}
    cas      {p cas    d#      PC      a#}
    node     {p switch S#      gnode#  d#}
    dump     {p switch VSS     gdump#  d#}
    on_pa    {p logic  on#m    VO#     VDD}
    on_pb    {p logic  on#     RST     on#m}
    on_na    {n logic  on#     VO#     VSS}
    on_nb    {n logic  on#     RST     VSS}
    off_p    {p logic  off#    on#     VDD}
    off_n    {n logic  off#    on#     VSS}
    gn_pa    {p logic  gn#m    on#     VDD}
    gn_pb    {p logic  gnode#  gdump#  gn#m}
    gn_na    {n logic  gnode#  on#     VSS}
    gn_nb    {n logic  gnode#  gdump#  VSS}
    gd_pa    {p logic  gd#m    off#    VDD}
    gd_pb    {p logic  gdump#  gnode#  gd#m}
    gd_na    {n logic  gdump#  off#    VSS}
    gd_nb    {n logic  gdump#  gnode#  VSS}
    dac_sw   {p logic  a#      sw#%    bit%}
    dac_top  {p dac    u%      PD      VDD}
    dac_bot  {p dac    bit%    PD      u%}
    dac_dmy  {p dac    VDD     VDD     VDD}
    ot_p     {p logic  ot%     OTB%    VDD}
    ot_n     {n logic  ot%     OTB%    VSS}
    trim_p   {p trim_p OTB%    OTRIM%  VDD}
    trim_n   {n trim_n OTB%    OTRIM%  VSS}
    reset    {n reset  S#      RST     VSS}
    m1       {n m1     nmid#   S#      VSS}
    m2       {n m2     outb#   S#      nmid#}
    m3       {n m3     VDD     outb#   nmid#}
    m4       {p m4     pmid#   S#      VDD}
    m5       {p m5     outb#   S#      pmid#}
    m6       {p m6     VSS     outb#   pmid#}
    m7       {n m7     VO#     outb#   VSS}
    m8       {p m8     VO#     outb#   VDD}
    m9       {p m9     outb#   VO#     VDD}
}

# The DAC switch of channel 1 takes OTBk, that of channel 2 its inverse.
foreach bit {0 1 2 3 4} {
    set alias(sw1$bit) OTB$bit
    set alias(sw2$bit) ot$bit
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top. A row's left half runs from the outer edge to the axis
# and is mirrored into the right half with the channels exchanged. Shared
# devices sit on the axis. An entry is kind, channel, index.
set ports {VDD VSS PB PC PD RST S1 S2 VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4}

# Sources ABBABAAB over BAABABBA, with the DAC between them
set source_top {{src_dmy 0} {src 1} {src 2} {src 2} {src 1}}
set source_bot {{src_dmy 0} {src 2} {src 1} {src 1} {src 2}}

# DAC stacks, the bit of each unit (- for a dummy). Every bit is point
# symmetric about the middle stack, which is the sources' centroid too.
set dac_slots {
    {4 4 -}
    {4 2 3}
    {4 4 2}
    {4 3 3}
    {4 4 1}
    {3 0 3}
    {1 4 4}
    {3 3 4}
    {2 4 4}
    {3 2 4}
    {- 4 4}
}

# Trigger, steering and DAC switches per channel, OTRIM inverters on the axis
set logic_p {
    {m9 1} {m8 1} {m6 1} {m5 1} {m4 1} {node 1} {dump 1} {cas 1}
    {on_pa 1} {on_pb 1} {off_p 1} {gn_pa 1} {gn_pb 1} {gd_pa 1} {gd_pb 1}
    {dac_sw 1 4} {dac_sw 1 3} {dac_sw 1 2} {dac_sw 1 1} {dac_sw 1 0}
}
set logic_n {
    {m7 1} {m3 1} {m2 1} {m1 1} {reset 1}
    {on_na 1} {on_nb 1} {off_n 1} {gn_na 1} {gn_nb 1} {gd_na 1} {gd_nb 1}
}
set axis_p {}
set axis_n {}
foreach bit {0 1 2 3 4} {
    lappend axis_p [list trim_p 0 $bit] [list ot_p 0 $bit]
    lappend axis_n [list trim_n 0 $bit] [list ot_n 0 $bit]
}

# Each group runs between grounded tracks and grounded trunks. The sensor
# nodes are kept from VO, RST and the OTRIM lines. PC is kept from the
# steering gates, which swing the full supply when a channel trips and kick
# the cascode gate of the other channel while it still ramps.
set shielded {{S1 S2} {PC}}
set guarded  [concat {*}$shielded]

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
proc on_grid {value} {expr {round($value * 200.0) / 200.0}}
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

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
proc device_cell {type w l} {
    global cells top i2u
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 m 1 guard 1 topc 1 botc 1]
        load $name
        select top cell
        lassign [box values] x1 y1 x2 y2
        set cells($key) [list $name [expr {$x2 * $i2u}] [expr {$y2 * $i2u}]]
        load $top
    }
    return $cells($key)
}

proc net_name {template channel index} {
    global alias
    set net [string map [list # $channel % $index] $template]
    if {[info exists alias($net)]} {set net $alias($net)}
    return $net
}

# A device as a dict; flip puts the drain on the east side
proc make_device {entry flip} {
    global kind size partner
    lassign $entry name channel index
    lassign $kind($name) type key drain gate source
    lassign $size($key) w l
    set nets {}
    foreach template [list $drain $gate $source] {
        set net [net_name $template $channel $index]
        if {[string match *#* $template] && $channel > 0} {
            set twin [net_name $template [expr {3 - $channel}] $index]
            if {$twin ne $net} {set partner($net) $twin}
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
# Rows
# ----------------------------------------------------------------------------
set top pwcdc_frontend
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
load $top
box values 0 0 1um 1um
set i2u [expr {1.0 / [lindex [box values] 2]}]

set rows [list [list p [build_row $source_top {}]]]
set row_index 0
foreach units $dac_slots {
    set entries {}
    foreach bit $units {
        set unit "$row_index.[llength $entries]"
        if {$bit eq "-"} {
            lappend entries {dac_dmy 0} {dac_dmy 0}
        } else {
            set alias(bit$unit) bit$bit
            lappend entries [list dac_top 0 $unit] [list dac_bot 0 $unit]
        }
    }
    lappend rows [list p [build_row {} $entries]]
    incr row_index
}
lappend rows [list p [build_row $source_bot {}]]
lappend rows [list p [build_row $logic_p $axis_p]]
lappend rows [list n [build_row $logic_n $axis_n]]
set channels [llength $rows]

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

# Signal trunks near the middle of their pins, channel 2 mirroring channel 1
set order {}
foreach net [dict keys $pin_x] {
    if {$net ni {VDD VSS} && [dict size [dict get $used $net]] > 1} {lappend order $net}
}
foreach net $order {
    if {[dict exists $trunks $net]} continue
    set span [used_span $net]
    set sum 0
    foreach x [dict get $pin_x $net] {set sum [expr {$sum + $x}]}
    set want [expr {round($sum / [llength [dict get $pin_x $net]] / $trunk_pitch)}]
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
# neighbouring groups share a grounded track. The other nets are packed from
# the left, nets that do not overlap sharing a track, and a net
# of channel 1 shares its track with its channel 2 twin.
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

set fixed [list VSS {*}$guarded]
for {set c 0} {$c < $channels} {incr c} {
    set lanes {}
    set nets {}
    foreach pin $pins($c) {
        if {[lindex $pin 2] ni $nets} {lappend nets [lindex $pin 2]}
    }
    set ground [list [list VSS {*}[extent VSS $c]]]
    foreach group $shielded {
        set lane {}
        foreach net $group {
            if {$net in $nets} {lappend lane [list $net {*}[extent $net $c]]}
        }
        if {$lane eq ""} continue
        if {$lanes eq ""} {lappend lanes $ground}
        lappend lanes $lane $ground
    }
    if {$lanes ne ""} {
        set nets [lmap net $nets {expr {$net in $fixed ? [continue] : $net}}]
    }
    set groups {}
    foreach net $nets {
        if {[info exists partner($net)] && $partner($net) in $nets} {
            if {[string match *1* $net]} {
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

# The DAC channels and the one above the lower source row get one height, so
# the DAC rows are evenly spaced and centred between the source rows.
set even [lmap c [lsort -integer [array names tracks]] {
    expr {$c >= 1 && $c <= [llength $dac_slots] + 1 ? $c : [continue]}
}]
set most 0
foreach c $even {set most [expr {max($most, [llength $tracks($c)])}]}
foreach c $even {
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
        set ys [lsort -real $trunk_y($net,$tx)]
        set trunk_y($net,$tx) $ys
        rect m3 [expr {$tx - $trunk_width / 2}] [expr {[lindex $ys 0] - 0.19}] \
            [expr {$tx + $trunk_width / 2}] [expr {[lindex $ys end] + 0.19}]
    }
}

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
# Output
# ----------------------------------------------------------------------------
select top cell
puts "$top: $count devices, [format %.1f [expr {$xmax - $xmin}]] x [format %.1f [expr {-$y}]] um"
gds write $out/$top.gds
set here [pwd]
cd $out
set names $top
foreach key [array names cells] {lappend names [lindex $cells($key) 0]}
writeall force {*}$names
cd $here
quit -noprompt
