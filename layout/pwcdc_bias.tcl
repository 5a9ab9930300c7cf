# ============================================================================
# pwcdc_bias.tcl       ramp bias layout from the kit's device generators
# ============================================================================
# Drawn MOS by branch, 331 in all (every gate finger extracts as a device):
#
#   input diode                        40
#   fixed units and their switches     64
#   trimmed units and their switches   30
#   trim inverters                     16
#   ncas level                          6
#   PB diode and cascode                9
#   PC diode, capacitor and sink       10
#   PD feed fingers, cascode, mirror   23
#   PD diode, 54 stacks of two        108
#   start-up detector and assist       10
#   mirror array dummies               15

# ----------------------------------------------------------------------------
# Device sizes, width and length in um
# ----------------------------------------------------------------------------
array set size {
    unit    {1    4}
    logic   {0.42 0.15}
    trim_in {0.42 1}
    long    {0.42 2}
    src     {14   9}
    cas     {4    1}
    pcd     {0.42 14}
    pccap   {8    15}
    dac     {1.26 18}
    feedu   {4    16}
    kick    {0.42 1}
    assist  {0.84 0.5}
}

# ----------------------------------------------------------------------------
# Device kinds: type, size, drain, gate, source
# ----------------------------------------------------------------------------
# In net names % is the index. Every body is on VDD or VSS.
array set kind {
    in       {n unit    IBIAS    IBIAS    VSS}
    fix      {n unit    fixd     IBIAS    VSS}
    trim     {n unit    trim%d   IBIAS    VSS}
    pcs      {n unit    PC       IBIAS    VSS}
    dets     {n unit    detect   IBIAS    VSS}
    fn       {n feedu   feed     feed     VSS}
    fm       {n feedu   PD       feed     VSS}
    assistfd {p kick    feed     detect   VDD}
    -        {n unit    VSS      VSS      VSS}
    fixs     {n logic   PB       ncas     fixd}
    trims    {n logic   PB       trimen%  trim%d}
    trimi_p  {p trim_in trimb%   RTRIM%   VDD}
    trimi_n  {n trim_in trimb%   RTRIM%   VSS}
    trime_p  {p logic   trimen%  trimb%   ncas}
    trime_n  {n logic   trimen%  trimb%   VSS}
    ncasp    {p pcd     ncasd%   PC       ncass%}
    ncasn0   {n long    ncas     ncas     ncasm}
    ncasn1   {n long    ncasm    ncasm    VSS}
    detinv_p {p long    assist   detect   VDD}
    detinv_n {n long    assist   detect   VSS}
    assist   {n assist  P%       assist   VSS}
    pb       {p src     pbd      PB       VDD}
    feed     {p src     feedc    PB       VDD}
    det      {p src     detect   PB       VDD}
    pccap    {p pccap   VDD      PC       VDD}
    pbcas    {p cas     PB       PC       pbd}
    feedcas  {p cas     feed     PC       feedc}
    pc       {p pcd     PC       PC       VDD}
    pd_top   {p dac     pdm1     PD       VDD}
    pd_bot   {p dac     PD       PD       pdm1}
}

# The ncas level is four PC diode copies in series.
foreach index {0 1 2 3} source {VDD ncasp1 ncasp2 ncasp3} drain {ncasp1 ncasp2 ncasp3 ncas} {
    set alias(ncass$index) $source
    set alias(ncasd$index) $drain
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top. Pins of RTRIM and IBIAS sit high, those of PB, PC and PD
# in the lowest row. A row's left half runs from the outer edge to the axis
# and is mirrored into the right half; devices on the axis are placed once.
set ports {VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD}
array set edge_ports {
    IBIAS  top     RTRIM0 top     RTRIM1 top     RTRIM2 top     RTRIM3 top
    PB     bottom  PC     bottom  PD     bottom
}
# PB and PD keep the frontend's trunk order (slot 0 is taken, so both sit
# one slot east of the frontend's and jog 0.8 um in the gap)
array set trunk_want {PB 0 PD 1}

# Trim inputs, ncas level and start-up logic, all on the axis
set logic_p {}
set logic_n {}
foreach bit {0 1 2 3} {
    lappend logic_p [list trimi_p 0 $bit] [list trime_p 0 $bit]
    lappend logic_n [list trimi_n 0 $bit] [list trime_n 0 $bit]
}
lappend logic_p {detinv_p 0} {assistfd 0} {ncasp 0 0} {ncasp 0 1} {ncasp 0 2} {ncasp 0 3}
lappend logic_n {detinv_n 0} {ncasn0 0} {ncasn1 0} {assist 0 B} {assist 0 C} {assist 0 D}

# NMOS mirror units, a row each: the left half from its dummy to the axis,
# then the axis. Every group is mirrored about the axis. The input diode,
# fixed and trimmed units are also symmetric about the middle row, where
# bit 0 sits on the axis with the other bits beside it. Dummies hold the
# places that keep the rows symmetric.
set unit_rows {
    {{- fix in pcs fix in - in fix in fix}   {}}
    {{- in fix in pcs fix in t3 fix in t2}   {-}}
    {{- in fix in - in fix t3 in t3 t1}      {t0}}
    {{- in fix in pcs fix in t3 fix in t2}   {dets}}
    {{- fix in pcs fix in dets in fix in fix} {}}
}

# Feed mirror of large units in three rows, its outputs spread over them
set feed_rows {
    {fn fm fn fn}
    {fn fn fm fn}
    {fn fn}
}

# Mirror switches, bit 0 on the axis
set switch_left {}
foreach group {{fixs 8} {t3s 2} {fixs 8} {t3s 2} {t2s 2} {t1s 1}} {
    lassign $group name count
    for {set k 0} {$k < $count} {incr k} {lappend switch_left $name}
}

# Source fingers of the PB diode, feed and detector, with the PC capacitor
set source_left {feed pb pb pb pb}
set source_axis {pccap det}

# PD diode stacks: the top and bottom device of each row's axis and pairs.
# The last row also holds the cascodes and the PC diode.
set pd_rows {}
for {set row 0} {$row < 15} {incr row} {
    if {$row % 2} {
        lappend pd_rows {{pd_top pd_bot pd_top} pd_bot}
    } else {
        lappend pd_rows {{pd_bot pd_top pd_bot} pd_top}
    }
}
set last_left {pd_top}
set last_axis {pbcas pc pd_bot feedcas}

set shielded {}
set guarded  {}

set top pwcdc_bias
source [file join [file dirname [info script]] rows.tcl]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Names in the unit and switch tables are short: tN is a trimmed unit of
# bit N and tNs its switch.
proc entries {names} {
    lmap name $names {
        if {[regexp {^t(\d)(s?)$} $name -> bit switch]} {
            list [expr {$switch eq "s" ? "trims" : "trim"}] 0 $bit
        } else {
            list $name 0
        }
    }
}

set rows [list [list p [build_row {} $logic_p]] [list n [build_row {} $logic_n]]]
set first_unit_row [llength $rows]
foreach row $unit_rows {
    lassign $row left axis
    lappend rows [list n [build_row [entries $left] [entries $axis]]]
}
lappend rows [list n [build_row [entries $switch_left] [entries t0s]]]
foreach left $feed_rows {
    lappend rows [list n [build_row [entries $left] {}]]
}
lappend rows [list p [build_row [entries $source_left] [entries $source_axis]]]
foreach row $pd_rows {
    lassign $row left axis
    lappend rows [list p [build_row [entries $left] [entries $axis]]]
}
lappend rows [list p [build_row [entries $last_left] [entries $last_axis]]]
set channels [llength $rows]

# The mirror array rows are evenly spaced.
set even_channels {}
for {set c $first_unit_row} {$c < $first_unit_row + [llength $unit_rows]} {incr c} {
    lappend even_channels $c
}

source [file join [file dirname [info script]] route.tcl]
