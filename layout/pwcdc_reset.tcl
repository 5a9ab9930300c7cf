# ============================================================================
# pwcdc_reset.tcl      reset latch, RC hold and RST driver layout
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes, width and length in um
# ----------------------------------------------------------------------------
array set size {
    logic_n  {0.42 0.15}
    logic_p  {0.84 0.3}
    charge   {4    0.3}
    trip_n   {0.42 2}
    trip_p   {1    0.3}
    hyst_n   {0.42 0.5}
    hyst_p   {0.42 8}
    empty    {0.42 0.5}
    drive_n  {1    0.15}
    drive_p  {2    0.3}
    hold     {10   10}
    dither0  {1.5  2}
    dither1  {3.3  2}
    dither2  {5.4  2}
    chain    {0.35 40}
}

# The hold resistor is drawn as nine straight segments of one generator
# cell in series, 360 um in all like the four of the schematic, which LVS
# matches once it merges series resistors.
set segments 9

# ----------------------------------------------------------------------------
# Device kinds: type, size, drain, gate, source
# ----------------------------------------------------------------------------
# % is the index. A resistor (type r) lists its two ends and its guard ring.
array set kind {
    clear_a  {p logic_p latch_n  VO1      clear_a}
    clear_b  {p logic_p clear_a  VO2      VDD}
    keep_pa  {p logic_p latch_n  latch    keep_p}
    keep_pb  {p logic_p keep_p   VO1      VDD}
    keep_pc  {p logic_p keep_p   VO2      VDD}
    state_p  {p logic_p latch    latch_n  VDD}
    set_a    {n logic_n latch_n  VO1      set_a}
    set_b    {n logic_n set_a    VO2      VSS}
    keep_na  {n logic_n latch_n  latch    keep_n}
    keep_nb  {n logic_n keep_n   VO1      VSS}
    keep_nc  {n logic_n keep_n   VO2      VSS}
    state_n  {n logic_n latch    latch_n  VSS}
    charge   {p charge  hold     latch_n  VDD}
    decay    {n logic_n decay    latch_n  VSS}
    chain    {r chain   decay    hold     VSS}
    hold     {n hold    VSS      hold     VSS}
    dither_0 {n dither0 dither_0 hold     dither_0}
    dither_1 {n dither1 dither_1 hold     dither_1}
    dither_2 {n dither2 dither_2 hold     dither_2}
    plate    {n logic_n dither_% DTH%     VSS}
    trip_na  {n trip_n  trip_a   hold     VSS}
    trip_nb  {n trip_n  trip_n   hold     trip_a}
    hyst_n   {n hyst_n  VDD      trip_n   trip_a}
    trip_pa  {p trip_p  trip_b   hold     VDD}
    trip_pb  {p trip_p  trip_n   hold     trip_b}
    hyst_p   {p hyst_p  VSS      trip_n   trip_b}
    empty_a  {n empty   hold     trip_n   empty}
    empty_b  {n empty   empty    latch_n  VSS}
    rst_n    {n drive_n RST      trip_n   VSS}
    rst_p    {p drive_p RST      trip_n   VDD}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top, each centred on the axis. The RST driver and the
# C-element sit at the west end of the upper rows and keep VO1, VO2 and RST
# from the hold node, which the charger, the trigger and the capacitors
# share further east. The resistor and the dither switches fill the lowest
# row. VO1, VO2 and RST leave at the top edge, the DTH lines at the bottom
# edge.
set ports {VDD VSS VO1 VO2 DTH0 DTH1 DTH2 RST}
array set edge_ports {
    VO1  top
    VO2  top
    RST  top
    DTH0 bottom
    DTH1 bottom
    DTH2 bottom
}

set upper_p {
    {rst_p 0} {clear_b 0} {clear_a 0} {keep_pb 0} {keep_pc 0} {keep_pa 0}
    {state_p 0} {charge 0} {trip_pa 0} {trip_pb 0} {hyst_p 0}
}
set upper_n {
    {rst_n 0} {set_b 0} {set_a 0} {keep_nb 0} {keep_nc 0} {keep_na 0}
    {state_n 0} {empty_b 0} {empty_a 0} {trip_na 0} {trip_nb 0} {hyst_n 0}
    {hold 0} {dither_0 0} {dither_1 0} {dither_2 0}
}
set lower {{decay 0} {chain 0} {plate 0 0} {plate 0 1} {plate 0 2}}

set shielded {}
set guarded  {}

set top pwcdc_reset
source [file join [file dirname [info script]] rows.tcl]

# ----------------------------------------------------------------------------
# Resistor kind
# ----------------------------------------------------------------------------
# The generator's segments stand on end, so the cell is turned a quarter
# and its segments run east to west. Metal1 straps join the ends of
# neighbouring segments. With an odd count this leaves the top segment's
# west end and the bottom one's east end, which jog out past the guard ring
# to pin columns like a transistor's drain and source.

# Generator geometry: segment pitch, end contact pads from the segment's
# half length
set segment_pitch 0.83
set pad_inner     -0.055
set pad_outer     2.05

rename device_cell mos_cell
proc device_cell {type w l} {
    global segments
    if {$type ne "r"} {return [mos_cell $type $w $l]}
    lassign [generated_cell "r $w $l" sky130::sky130_fd_pr__res_high_po_0p35 \
        [list w $w l $l nx $segments m 1 guard 1]] name hx hy
    return [list $name $hy $hx]
}

# Segment centre lines from the top, relative to the cell centre
proc segment_y {index} {
    global segments segment_pitch
    expr {($segments - 1) / 2.0 * $segment_pitch - $index * $segment_pitch}
}

rename device_pins mos_pins
proc device_pins {device} {
    global escape ring_margin segments
    if {[dict get $device type] ne "r"} {return [mos_pins $device]}
    dict with device {
        lassign $nets first last body
        set column [expr {$hx - $ring_margin + $escape}]
        return [list \
            [list [expr {$x - $column}] [expr {[segment_y 0] - 0.115}] $first] \
            [list [expr {$x + $column}] [expr {[segment_y [expr {$segments - 1}]] - 0.115}] $last] \
            [list $x [expr {$hy - $ring_margin - 0.145}] $body]]
    }
}

rename draw_device draw_mos
proc draw_device {device yc} {
    global escape ring_margin segments pad_inner pad_outer
    if {[dict get $device type] ne "r"} {return [draw_mos $device $yc]}
    dict with device {
        getcell $cell 90 child 0 0 parent [um $x] [um $yc]
        set column [expr {$hx - $ring_margin + $escape}]
        set inner [expr {$l / 2.0 + $pad_inner}]
        set outer [expr {$l / 2.0 + $pad_outer}]

        # Straps between segments, east and west in turn
        for {set k 0} {$k < $segments - 1} {incr k} {
            set side [expr {$k % 2 ? -1 : 1}]
            rect m1 [expr {$x + $side * $inner}] [expr {$yc + [segment_y $k] + 0.125}] \
                [expr {$x + $side * $outer}] [expr {$yc + [segment_y [expr {$k + 1}]] - 0.125}]
        }

        # End jogs out to the pin columns
        set top_y [expr {$yc + [segment_y 0]}]
        set bottom_y [expr {$yc + [segment_y [expr {$segments - 1}]]}]
        rect m1 [expr {$x - $column - 0.085}] [expr {$top_y - 0.115}] [expr {$x - $inner}] [expr {$top_y + 0.115}]
        rect m1 [expr {$x + $column + 0.085}] [expr {$bottom_y - 0.115}] [expr {$x + $inner}] [expr {$bottom_y + 0.115}]

        # Guard ring contact
        set ring_y [expr {$yc + $hy - $ring_margin}]
        square mcon $x $ring_y 0.085
        rect m1 [expr {$x - 0.115}] [expr {$ring_y - 0.145}] [expr {$x + 0.115}] [expr {$ring_y + 0.145}]
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set rows [list \
    [list p [build_row {} $upper_p]] \
    [list n [build_row {} $upper_n]] \
    [list n [build_row {} $lower]]]
set channels [llength $rows]

source [file join [file dirname [info script]] route.tcl]
