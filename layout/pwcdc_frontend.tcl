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

set top pwcdc_frontend
source [file join [file dirname [info script]] rows.tcl]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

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

# The DAC channels and the one above the lower source row get one height.
set even_channels {}
for {set c 1} {$c <= [llength $dac_slots] + 1} {incr c} {lappend even_channels $c}

source [file join [file dirname [info script]] route.tcl]
