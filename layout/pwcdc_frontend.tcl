# ============================================================================
# pwcdc_frontend.tcl   frontend layout from the kit's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Device budget
# ----------------------------------------------------------------------------
# Every drawn gate finger extracts as a device of its own and costs CPU in
# every row, so the MOS count is held to the budget below.
#   sources, triggers, steering and trims         84
#   DAC unit stacks and end dummies               66
#   DAC switches and bit inverters                22
#   thermometer decoder                           46
#   self-test buffer and switches                  6
#   total                                        224
set device_budget 250

# ----------------------------------------------------------------------------
# Device sizes, width and length in um
# ----------------------------------------------------------------------------
array set size {
    src     {14   9}
    cas     {4    1}
    logic   {0.42 0.15}
    switch  {1    0.15}
    dac     {1.26 18}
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
    st_sw   {0.42 1}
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
    bit_sw   {p logic  a#      sw#%    bit%}
    seg_sw   {p logic  a#      sg#%    seg%}
    dac_top  {p dac    u%      PD      VDD}
    dac_bot  {p dac    out%    PD      u%}
    dac_dmy  {p dac    VDD     VDD     VDD}
    ot_p     {p logic  ot%     OTB%    VDD}
    ot_n     {n logic  ot%     OTB%    VSS}
    dinv_p   {p logic  tsb%    ts%     VDD}
    dinv_n   {n logic  tsb%    ts%     VSS}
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
    st_p     {p trim_p STB     ST      VDD}
    st_n     {n trim_n STB     ST      VSS}
    sb_p     {p logic  STON    STB     VDD}
    sb_n     {n logic  STON    STB     VSS}
    st_sw    {n st_sw  BP#     stg#    VSS}
}

# ----------------------------------------------------------------------------
# Thermometer decoder, nets as in the schematic
# ----------------------------------------------------------------------------
# LVS compares series stacks in order, so every internal node keeps the
# schematic's own name and place in its stack.
set decoder {
    dec1n0  n  ts1     OTB4  dec1m1
    dec1n1  n  dec1m1  OTB3  dec1m2
    dec1n2  n  dec1m2  OTB2  VSS
    dec1p0  p  ts1     OTB4  VDD
    dec1p1  p  ts1     OTB3  VDD
    dec1p2  p  ts1     OTB2  VDD
    dec2n0  n  ts2     OTB4  dec2m1
    dec2n1  n  dec2m1  OTB3  VSS
    dec2p0  p  ts2     OTB4  VDD
    dec2p1  p  ts2     OTB3  VDD
    dec3n0  n  ts3     OTB4  dec3m1
    dec3n1  n  dec3m1  OTB3  VSS
    dec3n2  n  dec3m1  OTB2  VSS
    dec3p0  p  ts3     OTB4  VDD
    dec3p1  p  ts3     OTB3  dec3m2
    dec3p2  p  dec3m2  OTB2  VDD
    dec5n0  n  ts5     OTB4  VSS
    dec5n1  n  ts5     OTB3  dec5m1
    dec5n2  n  dec5m1  OTB2  VSS
    dec5p0  p  ts5     OTB4  dec5m2
    dec5p1  p  dec5m2  OTB3  VDD
    dec5p2  p  dec5m2  OTB2  VDD
    dec6n0  n  ts6     OTB4  VSS
    dec6n1  n  ts6     OTB3  VSS
    dec6p0  p  ts6     OTB4  dec6m1
    dec6p1  p  dec6m1  OTB3  VDD
    dec7n0  n  ts7     OTB4  VSS
    dec7n1  n  ts7     OTB3  VSS
    dec7n2  n  ts7     OTB2  VSS
    dec7p0  p  ts7     OTB4  dec7m1
    dec7p1  p  dec7m1  OTB3  dec7m2
    dec7p2  p  dec7m2  OTB2  VDD
    dec4p   p  ts4     OTB4  VDD
    dec4n   n  ts4     OTB4  VSS
}
set decoder_p {}
set decoder_n {}
foreach {name type drain gate source} $decoder {
    set kind($name) [list $type logic $drain $gate $source]
    lappend decoder_$type [list $name 0]
}
foreach segment {1 2 3 5 6 7} {
    set index [lsearch -index 0 $decoder_p dec${segment}p0]
    set decoder_p [linsert $decoder_p $index [list dinv_p 0 $segment]]
    set index [lsearch -index 0 $decoder_n dec${segment}n0]
    set decoder_n [linsert $decoder_n $index [list dinv_n 0 $segment]]
}

# Bit switches of channel 1 take OTBk, those of channel 2 its inverse.
# Segment switches take tsbk on channel 1 and tsk on channel 2, except that
# segment 4 is steered by OTB4 itself.
foreach bit {0 1} {
    set alias(sw1$bit) OTB$bit
    set alias(sw2$bit) ot$bit
}
foreach segment {1 2 3 4 5 6 7} {
    set alias(sg1$segment) tsb$segment
    set alias(sg2$segment) ts$segment
}
set alias(sg14) OTB4

# The self-test switch of channel 2 is held off.
set alias(stg1) STON
set alias(stg2) VSS

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top. A row's left half runs from the outer edge to the axis
# and is mirrored into the right half with the channels exchanged. Shared
# devices sit on the axis. An entry is kind, channel, index.
set ports {VDD VSS PB PC PD RST S1 S2 VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 ST}

# Sources ABBABAAB over BAABABBA, with the DAC between them
set source_top {{src_dmy 0} {src 1} {src 2} {src 2} {src 1}}
set source_bot {{src_dmy 0} {src 2} {src 1} {src 1} {src 2}}

# DAC stacks, the output of each unit (- for a dummy). Every bit and every
# segment is point symmetric about the middle stack, which is the sources'
# centroid too.
set dac_slots {
    {seg1 seg2 -   }
    {seg3 seg4 seg5}
    {seg6 seg7 seg1}
    {seg2 seg3 seg4}
    {seg5 seg6 seg7}
    {bit1 bit0 bit1}
    {seg7 seg6 seg5}
    {seg4 seg3 seg2}
    {seg1 seg7 seg6}
    {seg5 seg4 seg3}
    {-    seg2 seg1}
}

# DAC switches per channel, in a row of their own below the sources
set switches {
    {seg_sw 1 7} {seg_sw 1 6} {seg_sw 1 5} {seg_sw 1 4} {seg_sw 1 3}
    {seg_sw 1 2} {seg_sw 1 1} {bit_sw 1 1} {bit_sw 1 0}
}

# Trigger and steering per channel, bit inverters and the decoder on the
# axis
set logic_p {
    {m9 1} {m8 1} {m6 1} {m5 1} {m4 1} {node 1} {dump 1} {cas 1}
    {on_pa 1} {on_pb 1} {off_p 1} {gn_pa 1} {gn_pb 1} {gd_pa 1} {gd_pb 1}
}
set logic_n {
    {m7 1} {m3 1} {m2 1} {m1 1} {reset 1}
    {on_na 1} {on_nb 1} {st_sw 1} {off_n 1} {gn_na 1} {gn_nb 1} {gd_na 1} {gd_nb 1}
}
set axis_p {}
set axis_n {}
foreach bit {0 1 2 3 4} {
    lappend axis_p [list trim_p 0 $bit]
    lappend axis_n [list trim_n 0 $bit]
}
foreach bit {0 1} {
    lappend axis_p [list ot_p 0 $bit]
    lappend axis_n [list ot_n 0 $bit]
}
lappend axis_p {*}$decoder_p {st_p 0} {sb_p 0}
lappend axis_n {*}$decoder_n {st_n 0} {sb_n 0}

# Each group runs between grounded tracks and grounded trunks. The sensor
# nodes are kept from VO, RST and the OTRIM lines. PC is kept from the
# steering gates, which swing the full supply when a channel trips and kick
# the cascode gate of the other channel while it still ramps.
set shielded {{S1 S2} {PC}}
set guarded  [concat {*}$shielded]

# The DAC switches sit in their own row, so the DAC outputs run only through
# channels where no line swings and cross no RST or steering line. An edge
# coupled onto one output moves the charge of the channel that the output
# feeds, unevenly from code to code. a1 and a2 reach the cascodes between
# grounded tracks.
lappend shielded {a1 a2}
set quiet_channels {}
for {set c 0} {$c <= [llength $dac_slots] + 2} {incr c} {lappend quiet_channels $c}

set top pwcdc_frontend
source [file join [file dirname [info script]] rows.tcl]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set rows [list [list p [build_row $source_top {}]]]
set row_index 0
foreach units $dac_slots {
    set entries {}
    foreach output $units {
        set unit "$row_index.[llength $entries]"
        if {$output eq "-"} {
            lappend entries {dac_dmy 0} {dac_dmy 0}
        } else {
            set alias(out$unit) $output
            lappend entries [list dac_top 0 $unit] [list dac_bot 0 $unit]
        }
    }
    lappend rows [list p [build_row {} $entries]]
    incr row_index
}
lappend rows [list p [build_row $source_bot {}]]
lappend rows [list p [build_row $switches {}]]
lappend rows [list p [build_row $logic_p $axis_p]]
lappend rows [list n [build_row $logic_n $axis_n]]
set channels [llength $rows]

# The DAC channels and the one above the lower source row get one height.
set even_channels {}
for {set c 1} {$c <= [llength $dac_slots] + 1} {incr c} {lappend even_channels $c}

set drawn 0
foreach row $rows {incr drawn [llength [lindex $row 1]]}
if {$drawn > $device_budget} {error "$top: $drawn MOS devices, over the budget of $device_budget"}

# ----------------------------------------------------------------------------
# Self-test capacitors
# ----------------------------------------------------------------------------
# Each capacitor sits under the block below its own switch, mirrored about
# the axis like the channels. The node and bottom plate trunks run on to the
# bottom edge to reach them.
foreach net {S1 S2 BP1 BP2} {set edge_ports($net) bottom}

# The off switch takes its gate from VSS, which is no twin of STON.
unset -nocomplain partner(STON) partner(VSS)

set cst_size   7
set cst_gap    1.5
set tab_reach  6.0
set keepouts   {}

# Top plate on a metal4 tab to a via beside the bottom plate, then on
# metal3 to the node trunk. The plate hangs from its bottom plate trunk.
proc draw_outside_rows {} {
    global y trunks keepouts cst_size cst_gap tab_reach
    lassign [generated_cell "mim $cst_size" sky130::sky130_fd_pr__cap_mim_m3_1 \
        [list w $cst_size l $cst_size]] cell hx hy
    set yc [expr {$y - $cst_gap - $hy}]
    foreach channel {1 2} side {-1 1} {
        set xc [lindex [dict get $trunks BP$channel] 0 0]
        set xs [lindex [dict get $trunks S$channel] 0 0]
        box values 0 0 0 0
        if {$side > 0} {
            getcell $cell h child 0 0 parent [um $xc] [um $yc]
        } else {
            getcell $cell child 0 0 parent [um $xc] [um $yc]
        }

        rect m3 [expr {$xc - 0.15}] [expr {$y + 0.2}] [expr {$xc + 0.15}] [expr {$yc + $hy - 0.2}]

        set xv [expr {$xc + $side * $tab_reach}]
        rect m4 [expr {$xc + $side * 3.8}] [expr {$yc - 0.3}] [expr {$xv - $side * 0.2}] [expr {$yc + 0.3}]
        square m4 $xv $yc 0.2
        square via3 $xv $yc 0.16
        square m3 $xv $yc 0.19
        rect m3 $xv [expr {$yc - 0.15}] $xs [expr {$yc + 0.15}]
        rect m3 [expr {$xs - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.2}]

        lappend keepouts [list [expr {min($xc - $hx, $xv - 0.2)}] [expr {$yc - $hy}] \
            [expr {max($xc + $hx, $xv + 0.2)}] [expr {$yc + $hy}]]
    }
    set y [expr {$yc - $hy}]
}

source [file join [file dirname [info script]] route.tcl]
