# ============================================================================
# pwcdc_core.tcl       macro assembly of the three drawn blocks
# ============================================================================

# ----------------------------------------------------------------------------
# Macro pins, in the order of the schematic's ports
# ----------------------------------------------------------------------------
set pin_order {VDD VSS IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
    OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 DTH0 DTH1 DTH2 ST VO1 VO2 RST}
set inner_nets {PB PC PD}

# LEF direction and use of each pin
array set pin_kind {
    VDD    {inout power}     VSS    {inout ground}
    IBIAS  {input analog}    S1     {inout analog}    S2     {inout analog}
    RTRIM0 {input signal}    RTRIM1 {input signal}    RTRIM2 {input signal}    RTRIM3 {input signal}
    OTRIM0 {input signal}    OTRIM1 {input signal}    OTRIM2 {input signal}    OTRIM3 {input signal}
    OTRIM4 {input signal}    DTH0   {input signal}    DTH1   {input signal}    DTH2   {input signal}
    ST     {input signal}
    VO1    {output signal}   VO2    {output signal}   RST    {output signal}
}

# ----------------------------------------------------------------------------
# Grid, um
# ----------------------------------------------------------------------------
# Blocks keep to metal1 to metal3. The macro wires run on metal4, jogs that
# must cross a metal4 wire on metal5, and the supplies on metal4 rails at
# both sides joined to each block's edge trunks by metal5 stubs.
set north_gap    6.0
set south_gap    18.0
set north_margin 5.0
set south_margin 6.0
set wire_width   0.3
set wire_pitch   0.8
set shield_step  1.6
set rail_width   2.0
set rail_gap     1.2
set edge_margin  1.0
set pin_length   1.0
set stub_step    24.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] paint.tcl]

# Via stacks down to a block's trunk (metal3) or track (metal2)
proc land {x y layer} {
    if {$layer eq "m2"} {
        square via2 $x $y 0.14
        square m2 $x $y 0.19
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    }
    square m3 $x $y 0.19
    square via3 $x $y 0.16
    square m4 $x $y 0.2
}

proc via4_stack {x y} {
    square m4 $x $y 0.6
    square via4 $x $y 0.6
    square m5 $x $y 0.8
}

# A metal4 path through Manhattan points
proc path4 {points} {
    global wire_width
    set half [expr {$wire_width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect m4 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A metal5 jog with via stacks at both ends
proc jog5 {x1 y x2} {
    via4_stack $x1 $y
    via4_stack $x2 $y
    rect m5 [expr {min($x1, $x2) - 0.8}] [expr {$y - 0.8}] [expr {max($x1, $x2) + 0.8}] [expr {$y + 0.8}]
}

# ----------------------------------------------------------------------------
# Blocks and their port wires
# ----------------------------------------------------------------------------
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
# The blocks are read from their .mag files; the macro is drawn afresh.
file delete -force $out/pwcdc_core.mag $out/pwcdc_core_wiring.mag
addpath $out
drc off

# Reads CELL.pins: the outline, NET m3 x y1 y2, NET m2 y x1 x2 and the
# areas that the macro wiring keeps off
proc read_pins {cell dy} {
    global out outline wires obstructions keepouts
    set obstructions($cell) {}
    set keepouts($cell) {}
    set file [open $out/$cell.pins]
    foreach line [split [read $file] \n] {
        if {$line eq ""} continue
        set words [lassign $line name]
        if {$name eq "bbox"} {
            lassign $words x1 y1 x2 y2
            set outline($cell) [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
            continue
        }
        if {$name eq "keepout"} {
            lassign $words x1 y1 x2 y2
            lappend keepouts($cell) [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
            continue
        }
        lassign $words layer a b c
        if {$name eq "obstruction"} {
            lappend obstructions($cell) [list $a [expr {$b + $dy}] [expr {$c + $dy}]]
        } elseif {$layer eq "m3"} {
            lappend wires($cell,$name) [list m3 $a [expr {$b + $dy}] [expr {$c + $dy}]]
        } else {
            lappend wires($cell,$name) [list m2 [expr {$a + $dy}] $b $c]
        }
    }
    close $file
}

# The trunk of a block's port nearest to x
proc trunk {cell net {near_x 0}} {
    global wires
    set best ""
    foreach wire $wires($cell,$net) {
        lassign $wire layer x y1 y2
        if {$layer ne "m3"} continue
        if {$best eq "" || abs($x - $near_x) < abs([lindex $best 0] - $near_x)} {
            set best [list $x $y1 $y2]
        }
    }
    if {$best eq ""} {error "$cell has no trunk of $net"}
    return $best
}

# Landings sit on the via pads of a trunk's end tracks, so no notch is left
proc trunk_top {cell net {near_x 0}} {
    lassign [trunk $cell $net $near_x] x y1 y2
    return [list $x [expr {$y2 - 0.19}]]
}

proc trunk_bottom {cell net {near_x 0}} {
    lassign [trunk $cell $net $near_x] x y1 y2
    return [list $x [expr {$y1 + 0.19}]]
}

# Heights where a net's tracks meet its trunk at x
proc track_crossings {cell net x} {
    global wires
    set ys {}
    foreach wire $wires($cell,$net) {
        lassign $wire layer y x1 x2
        if {$layer eq "m2" && $x1 <= $x && $x <= $x2} {lappend ys $y}
    }
    return $ys
}

# A landing on a port: the top (or bottom) end of its trunk, else a free slot
# on its highest (or lowest) track near x
proc port_landing {cell net end {near_x 0}} {
    global wires
    set trunks [lsearch -all -inline -index 0 $wires($cell,$net) m3]
    if {$trunks ne ""} {
        set point [expr {$end eq "top" ? [trunk_top $cell $net $near_x] : [trunk_bottom $cell $net $near_x]}]
        return [concat $point m3]
    }
    set tracks [lsort -real -index 1 [lsearch -all -inline -index 0 $wires($cell,$net) m2]]
    set track [expr {$end eq "top" ? [lindex $tracks end] : [lindex $tracks 0]}]
    lassign $track layer y x1 x2
    return [concat [track_landing $cell $net $y [expr {($x1 + $x2) / 2.0}]] m2]
}

# Frontend at its own origin, the bias above it and the reset below it
set blocks {pwcdc_bias pwcdc_frontend pwcdc_reset}
read_pins pwcdc_frontend 0
read_pins pwcdc_bias 0
read_pins pwcdc_reset 0
set offset(pwcdc_frontend) 0
set offset(pwcdc_bias) [expr {[lindex $outline(pwcdc_frontend) 3] + $north_gap - [lindex $outline(pwcdc_bias) 1]}]
set offset(pwcdc_reset) [expr {[lindex $outline(pwcdc_frontend) 1] - $south_gap - [lindex $outline(pwcdc_reset) 3]}]
array unset wires
array unset obstructions
array unset keepouts
foreach cell $blocks {read_pins $cell [expr {round($offset($cell) * 200.0) / 200.0}]}
foreach cell $blocks {set offset($cell) [expr {round($offset($cell) * 200.0) / 200.0}]}

# Macro outline
set half_width 0
foreach cell $blocks {
    set half_width [expr {max($half_width, -[lindex $outline($cell) 0], [lindex $outline($cell) 2])}]
}
set rail_in  [expr {$half_width + $rail_gap + $rail_width / 2.0}]
set rail_out [expr {$rail_in + $rail_width + $rail_gap}]
set macro_x  [expr {$rail_out + $rail_width / 2.0 + $edge_margin}]
set macro_top    [expr {round(([lindex $outline(pwcdc_bias) 3] + $north_margin) * 200) / 200.0}]
set macro_bottom [expr {round(([lindex $outline(pwcdc_reset) 1] - $south_margin) * 200) / 200.0}]

# Metal3 of a block at a point: its port trunks and its inner trunks
proc m3_taken {cell x y clear} {
    global wires obstructions
    foreach key [array names wires $cell,*] {
        foreach wire $wires($key) {
            lassign $wire layer tx y1 y2
            if {$layer eq "m3" && abs($tx - $x) < 0.65 && $y1 - $clear < $y && $y < $y2 + $clear} {return 1}
        }
    }
    foreach wire $obstructions($cell) {
        lassign $wire tx y1 y2
        if {abs($tx - $x) < 0.65 && $y1 - $clear < $y && $y < $y2 + $clear} {return 1}
    }
    return 0
}

# A landing on the track of net in a channel, on the trunk grid nearest x,
# away from the metal4 lines that run down at the x in avoid
proc track_landing {cell net y x {avoid {}}} {
    global wires
    foreach wire $wires($cell,$net) {
        lassign $wire layer ty x1 x2
        if {$layer ne "m2" || abs($ty - $y) > 0.01} continue
        set candidates [list [expr {round(($x1 + $x2) * 100) / 200.0}]]
        for {set step 0} {$step < 400} {incr step} {
            lappend candidates [expr {0.8 * (round($x / 0.8) + ($step % 2 ? ($step + 1) / 2 : -$step / 2))}]
        }
        if {$x2 - $x1 > 1.2} {set candidates [lrange $candidates 1 end]}
        foreach tx $candidates {
            if {$tx < $x1 + 0.19 || $tx > $x2 - 0.19} continue
            if {[lsearch -exact [lmap ax $avoid {expr {abs($ax - $tx) < 0.7}}] 1] >= 0} continue
            if {![m3_taken $cell $tx $ty 1.0]} {return [list $tx $ty]}
        }
    }
    error "no free landing on the $net track of $cell at y $y"
}

# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------
# A route is a net and a list of segments {x1 y1 x2 y2 ?half?}, each
# vertical or horizontal on metal4; a segment with a half width of its own is
# a via pad, checked but not drawn. Routes of one gap are drawn with their
# jogs on levels chosen so that no jog crosses another net's metal4.
proc segments_clash {a b} {
    lassign $a ax1 ay1 ax2 ay2 ahalf
    lassign $b bx1 by1 bx2 by2 bhalf
    if {$ahalf eq ""} {set ahalf 0.15}
    if {$bhalf eq ""} {set bhalf 0.15}
    set clear [expr {$ahalf + $bhalf + 0.32}]
    expr {min($ax1, $ax2) - $clear < max($bx1, $bx2) && min($bx1, $bx2) - $clear < max($ax1, $ax2) &&
          min($ay1, $ay2) - $clear < max($by1, $by2) && min($by1, $by2) - $clear < max($ay1, $ay2)}
}

proc routes_clash {routes} {
    set count [llength $routes]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            foreach a [lindex $routes $i 1] {
                foreach b [lindex $routes $j 1] {
                    if {[segments_clash $a $b]} {return 1}
                }
            }
        }
    }
    return 0
}

proc permutations {list} {
    if {[llength $list] <= 1} {return [list $list]}
    set result {}
    foreach item $list {
        set rest [lsearch -all -inline -exact -not $list $item]
        foreach tail [permutations $rest] {lappend result [concat [list $item] $tail]}
    }
    return $result
}

# Each link is net, start {x y}, end {x y}; a jog runs at one of the levels
proc jog_routes {links levels} {
    set indices {}
    for {set k 0} {$k < [llength $links]} {incr k} {lappend indices $k}
    foreach order [permutations $indices] {
        set routes {}
        foreach k $indices {
            lassign [lindex $links $k] net start end
            lassign $start x1 y1
            lassign $end x2 y2
            set level [lindex $levels [lsearch $order $k]]
            if {abs($x1 - $x2) < 0.01} {
                lappend routes [list $net [list [list $x1 $y1 $x2 $y2]]]
            } else {
                lappend routes [list $net [list [list $x1 $y1 $x1 $level] [list $x1 $level $x2 $level] \
                    [list $x2 $level $x2 $y2]]]
            }
        }
        if {![routes_clash $routes]} {return $routes}
    }
    error "no jog order without a crossing for [lmap link $links {lindex $link 0}]"
}

# Branches from a line to a block's landing, each on a metal5 jog at one of
# the levels, checked against the other nets' lines. The jog's far pad may
# sit beside the landing, with a metal4 step to it, where landings are close.
proc branch_routes {branches levels lines} {
    set indices {}
    for {set k 0} {$k < [llength $branches]} {incr k} {lappend indices $k}
    set shifts {0}
    foreach branch $branches {
        set more {}
        foreach shift $shifts {
            foreach step {0 -1.6 1.6 -2.4 2.4} {lappend more [concat $shift $step]}
        }
        set shifts $more
    }
    foreach shift $shifts {
        foreach order [permutations $indices] {
            set routes {}
            foreach k $indices {
                lassign [lindex $branches $k] net x_line landing
                lassign $landing x y
                set pad [expr {$x + [lindex $shift [expr {$k + 1}]]}]
                set level [lindex $levels [lsearch $order $k]]
                set segments [list [list $x_line $level $x_line $level 0.6] [list $pad $level $pad $level 0.6] \
                    [list $x $level $x $y]]
                if {$pad != $x} {lappend segments [list $x $level $pad $level]}
                lappend routes [list $net $segments [list $x_line $level $pad]]
            }
            set clash [routes_clash $routes]
            foreach route $routes {
                foreach line $lines {
                    if {[lindex $line 0] eq [lindex $route 0]} continue
                    foreach a [lindex $route 1] {
                        if {[segments_clash $a [lindex $line 1]]} {set clash 1}
                    }
                }
            }
            if {!$clash} {return $routes}
        }
    }
    error "no branch order without a clash for [lmap branch $branches {lindex $branch 0}]"
}

proc draw_routes {routes} {
    global marks
    foreach route $routes {
        lassign $route net segments
        foreach segment $segments {
            if {[llength $segment] == 4} {path4 $segment}
        }
        if {[llength $route] > 2} {jog5 {*}[lindex $route 2]}
        if {![info exists marks($net)]} {set marks($net) [lrange [lindex $segments 0] 0 1]}
    }
}

# ----------------------------------------------------------------------------
# Macro wiring, drawn into the cell being edited
# ----------------------------------------------------------------------------
proc draw_macro {} {
    global outline pins marks macro_top macro_bottom
    global rail_in rail_out rail_width stub_step edge_margin wire_pitch shield_step
    array unset marks
    set pins {}
    # Pin wires end flush with the outline
    set north_end [expr {$macro_top - $::wire_width / 2.0}]
    set south_end [expr {$macro_bottom + $::wire_width / 2.0}]
    set fe_top     [lindex $outline(pwcdc_frontend) 3]
    set fe_bottom  [lindex $outline(pwcdc_frontend) 1]

    # Bias inputs straight up to the north edge
    set routes {}
    foreach net {IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3} {
        lassign [trunk_top pwcdc_bias $net] x y
        land $x $y m3
        lappend routes [list $net [list [list $x $y $x $north_end]]]
        lappend pins [list $net $x $macro_top]
    }
    draw_routes $routes

    # Bias lines down to the frontend, jogs in the gap between them
    set links {}
    foreach net {PB PD} {
        set start [trunk_bottom pwcdc_bias $net]
        set end [trunk_top pwcdc_frontend $net]
        land {*}$start m3
        land {*}$end m3
        lappend links [list $net $start $end]
    }
    set start [trunk_bottom pwcdc_bias PC]
    lassign [lindex [lsearch -all -inline -index 0 $::wires(pwcdc_frontend,PC) m2] 0] layer track_y
    set end [track_landing pwcdc_frontend PC $track_y [lindex $start 0] \
        [lmap link $links {lindex $link 2 0}]]
    land {*}$start m3
    land {*}$end m2
    lappend links [list PC $start $end]
    set levels {}
    for {set k 0} {$k < [llength $links]} {incr k} {
        lappend levels [expr {round(($fe_top + 2.0 + $k * $wire_pitch) * 200) / 200.0}]
    }
    draw_routes [jog_routes $links $levels]

    # Sensor lines straight down to the south edge between grounded shields.
    # A shield that would fall on a trigger output's line is left out; the
    # frontend as drawn leaves room for both.
    set strap_y [expr {$macro_bottom + $edge_margin + 2.0}]
    set lines {}
    set taps {}
    set outputs [lmap net {VO1 VO2} {lindex [trunk_bottom pwcdc_frontend $net] 0}]
    foreach net {S1 S2} {
        lassign [trunk_bottom pwcdc_frontend $net] x y
        land $x $y m3
        lappend lines [list $net [list $x $y $x $south_end]]
        lappend pins [list $net $x $macro_bottom]
        foreach side {-1 1} {
            set shield [expr {$x + $side * $shield_step}]
            if {[lsearch -exact [lmap output $outputs {expr {abs($output - $shield) < 1.2}}] 1] >= 0} {
                puts "pwcdc_core: no shield at x $shield beside $net"
                continue
            }
            lappend lines [list VSS [list $shield $y $shield $strap_y]]
            lappend taps $shield
        }
    }

    # Trigger outputs straight down to the south edge
    foreach net {VO1 VO2} {
        lassign [trunk_bottom pwcdc_frontend $net] x y
        land $x $y m3
        lappend lines [list $net [list $x $y $x $south_end]]
        lappend pins [list $net $x $macro_bottom]
        set line_x($net) $x
    }

    # Reset landings for the branches and the dither lines
    foreach net {VO1 VO2 RST} {set branch($net) [port_landing pwcdc_reset $net top]}
    set blocked {}
    foreach net {VO1 VO2 RST} {lappend blocked [list [lindex $branch($net) 0] 1.6]}
    foreach net {DTH0 DTH1 DTH2} {
        set landing [port_landing pwcdc_reset $net bottom]
        lassign $landing x y layer
        land $x $y $layer
        lappend lines [list $net [list $x $y $x $south_end]]
        lappend pins [list $net $x $macro_bottom]
        lappend blocked [list $x 0.8]
    }
    # and clear of the via pads of the supply stubs on the reset's edge trunks
    foreach net {VDD VSS} {
        foreach side {-1 1} {
            lappend blocked [list [lindex [trunk pwcdc_reset $net [expr {$side * 1000}]] 0] 1.2]
        }
    }

    # Trim, self-test and RST lines leave the frontend near the axis and move
    # in the gap to places clear of the reset's landings, then run down over
    # the reset. They keep the order of their trunks, so no two jogs cross.
    set band {}
    foreach net {OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 ST RST} {
        lappend band [list $net [lindex [trunk_bottom pwcdc_frontend $net] 0]]
    }
    set band [lmap item [lsort -real -index 1 $band] {lindex $item 0}]
    set previous -1e9
    foreach net $band {
        lassign [trunk_bottom pwcdc_frontend $net] x y
        land $x $y m3
        set target [expr {0.8 * ceil(max($x, $previous + 1.6) / 0.8 - 1e-6)}]
        while {[lsearch -exact [lmap item $blocked {
                expr {abs($target - [lindex $item 0]) < [lindex $item 1] ? 1 : 0}}] 1] >= 0} {
            set target [expr {$target + 0.8}]
        }
        set previous $target
        set from($net) [list $x $y]
        set line_x($net) $target
    }
    set zone [expr {$fe_bottom - 1.0 - [llength $band] * $wire_pitch}]
    set links {}
    set levels {}
    foreach net $band {
        lappend links [list $net $from($net) [list $line_x($net) $zone]]
        lappend levels [expr {round(($fe_bottom - 1.0 - [llength $levels] * $wire_pitch) * 200) / 200.0}]
    }
    draw_routes [jog_routes $links $levels]
    foreach net $band {
        lappend lines [list $net [list $line_x($net) $zone $line_x($net) $south_end]]
        if {$net ne "RST"} {lappend pins [list $net $line_x($net) $macro_bottom]}
    }
    lappend pins [list RST $line_x(RST) $macro_bottom]
    foreach line $lines {
        if {![info exists marks([lindex $line 0])]} {set marks([lindex $line 0]) [lrange [lindex $line 1] 0 1]}
        path4 [lindex $line 1]
    }

    # Branches to the reset on metal5 jogs
    set branches {}
    set levels {}
    foreach net {VO1 VO2 RST} {
        lassign $branch($net) x y layer
        land $x $y $layer
        lappend branches [list $net $line_x($net) $branch($net)]
        lappend levels [expr {round(($zone - 2.0 - [llength $levels] * 3.2) * 200) / 200.0}]
    }
    draw_routes [branch_routes $branches $levels $lines]

    # Supply strap above the bias, so the rails of both sides are one net
    # without the blocks
    set strap_top [expr {$macro_top - $edge_margin - 1.6}]
    foreach x [list -$rail_out $rail_out] {via4_stack $x $strap_top}
    rect m5 [expr {-$rail_out - 0.8}] [expr {$strap_top - 0.8}] [expr {$rail_out + 0.8}] [expr {$strap_top + 0.8}]

    # Grounded strap under the reset for the shields
    foreach x [concat $taps [list -$rail_in $rail_in]] {via4_stack $x $strap_y}
    rect m5 [expr {-$rail_in - 0.8}] [expr {$strap_y - 0.8}] [expr {$rail_in + 0.8}] [expr {$strap_y + 0.8}]

    # Supply rails at both sides, metal5 stubs to each block's edge trunks
    foreach side {-1 1} {
        foreach net {VSS VDD} x [list $rail_in $rail_out] {
            set x [expr {$side * $x}]
            rect m4 [expr {$x - $rail_width / 2.0}] [expr {$macro_bottom + $edge_margin}] \
                [expr {$x + $rail_width / 2.0}] [expr {$macro_top - $edge_margin}]
            set rail($net,$side) $x
        }
    }
    # Stubs land where a supply track meets the edge trunk, at least a stub
    # step apart on one net and two metal5 pitches apart on either. VSS is
    # placed first, because a block's VSS trunks may meet few tracks, all of
    # them near VDD crossings.
    foreach cell {pwcdc_bias pwcdc_frontend pwcdc_reset} {
        foreach side {-1 1} {
            set taken {}
            foreach net {VSS VDD} {
                lassign [trunk $cell $net [expr {$side * 1000}]] x y1 y2
                set next -1e9
                foreach y [lsort -real [track_crossings $cell $net $x]] {
                    if {$y < $next || $y < $strap_y + 3.2 || $y > $strap_top - 3.2} continue
                    if {[lsearch -exact [lmap t $taken {expr {abs($y - $t) < 3.2}}] 1] >= 0} continue
                    land $x $y m3
                    jog5 $rail($net,$side) $y $x
                    set next [expr {$y + $stub_step}]
                    lappend taken $y
                }
                if {$next == -1e9} {error "$cell: no supply stub for $net at side $side"}
            }
        }
    }
}

# Pin shapes at the north and south edges and the western rails
proc draw_pins {make_ports} {
    global pins pin_order rail_in rail_out rail_width macro_top macro_bottom edge_margin pin_length
    foreach net $pin_order {
        if {$net in {VDD VSS}} {
            set x [expr {$net eq "VSS" ? -$rail_in : -$rail_out}]
            box values [um [expr {$x - $rail_width / 2.0}]] [um [expr {$macro_bottom + $edge_margin}]] \
                [um [expr {$x + $rail_width / 2.0}]] [um [expr {$macro_top - $edge_margin}]]
        } else {
            set pin [lsearch -inline -index 0 $pins $net]
            if {$pin eq ""} {error "no pin drawn for $net"}
            lassign $pin net x y
            set inward [expr {$y > 0 ? -$pin_length : $pin_length}]
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $inward}]
        }
        label $net c m4
        if {$make_ports} {
            port make
            port class [lindex $::pin_kind($net) 0]
            port use [lindex $::pin_kind($net) 1]
        }
    }
}

# Labels of the nets between the blocks, ports of the wiring cell only
proc label_inner_nets {make_ports} {
    global inner_nets marks
    foreach net $inner_nets {
        lassign $marks($net) x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c m4
        if {$make_ports} {port make}
    }
}

# ----------------------------------------------------------------------------
# Top-level wiring alone, for its extraction
# ----------------------------------------------------------------------------
# The macro benches simulate the leaves' own netlists joined by this cell's
# extraction, so the wiring between the blocks reaches every macro row.
load pwcdc_core_wiring
draw_macro
draw_pins 1
label_inner_nets 1

# The self-test capacitors couple straight onto S1 and S2, so no macro wire
# may cross either of them.
foreach cell $blocks {
    foreach area $keepouts($cell) {
        box values {*}[lmap v $area {um $v}]
        select clear
        select area m4
        select more area m5
        if {[lindex [what -list] 0] ne ""} {error "macro wiring over the keep-out $area of $cell"}
    }
}
select clear
file mkdir $out/wiring
extract path $out/wiring
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -p $out/wiring -o $out/wiring/pwcdc_core_wiring.spice

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------
load pwcdc_core
foreach cell {pwcdc_bias pwcdc_frontend pwcdc_reset} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 [um $offset($cell)]
}
draw_macro
draw_pins 1
label_inner_nets 0
# The outline property is read in lambda, not in internal units.
box values [um -$macro_x] [um $macro_bottom] [um $macro_x] [um $macro_top]
lassign [tech lambda] lambda_num lambda_den
property FIXED_BBOX [lmap v [box values] {expr {$v * $lambda_num / $lambda_den}}]

select top cell
puts [format "pwcdc_core: %.1f x %.1f um" [expr {2 * $macro_x}] [expr {$macro_top - $macro_bottom}]]
gds write $out/pwcdc_core.gds
set here [pwd]
cd $out
writeall force pwcdc_core pwcdc_core_wiring
lef write pwcdc_core.lef -hide
cd $here

# ----------------------------------------------------------------------------
# Wired top level for the macro benches
# ----------------------------------------------------------------------------
# The schematic's top level with the extracted wiring added as one more
# instance; the substrate of the extraction is VSS.
set file [open cells/pwcdc_core.spice]
set schematic [read $file]
close $file
set file [open $out/wiring/pwcdc_core_wiring.spice]
set wiring [read $file]
close $file
set lines [split $wiring \n]
set first [lsearch -regexp $lines {^\.subckt pwcdc_core_wiring }]
if {$first < 0} {error "the wiring extraction has no pwcdc_core_wiring subcircuit"}
set wiring_ports [lrange [lindex $lines $first] 2 end]
for {set k [expr {$first + 1}]} {[string match "+*" [lindex $lines $k]]} {incr k} {
    lappend wiring_ports {*}[string range [lindex $lines $k] 1 end]
}
# Magic keeps the substrate as the inner node VSUBS, which would float; it
# becomes VSS here. Couplings that extract as zero, or that VSUBS now puts
# between VSS and itself, are left out. Magic
# writes the couplings in an order that changes from run to run, which moved
# the macro figures by up to a few per cent of their margin, so they are
# sorted by their nets and numbered again.
set body {}
set couplings {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match C* [lindex $words 0]] && [llength $words] == 4} {
        if {[lindex $words 3] eq "0"} continue
        set nets [lsort [lmap word [lrange $words 1 2] {expr {$word eq "VSUBS" ? "VSS" : $word}}]]
        if {[lindex $nets 0] ne [lindex $nets 1]} {lappend couplings [list {*}$nets [lindex $words 3]]}
        continue
    }
    if {[string match .ends* $line]} {
        set count 0
        foreach coupling [lsort -index 1 [lsort -index 0 $couplings]] {
            lappend body "C$count [join $coupling]"
            incr count
        }
    }
    lappend body $line
}
set file [open $out/pwcdc_core_wired.spice w]
puts $file "* pwcdc_core_wired.spice: written by layout/pwcdc_core.tcl, the top level with its extracted wiring"
puts $file [string map [list ".ends pwcdc_core" "XWIRING $wiring_ports pwcdc_core_wiring\n.ends pwcdc_core"] $schematic]
puts $file [join $body \n]
close $file
quit -noprompt
