# ============================================================================
# report.tcl           slack and antenna check of the routed readout
# ============================================================================

read_db $::env(RESULTS)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# Set again, so the figures hold the 5% derate even if the final SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    foreach {check type} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$type]
        puts [format "flow_slack %s %s %.4f" $corner $check $slack]
    }
}

# ----------------------------------------------------------------------------
# Antenna rule on the routed nets
# ----------------------------------------------------------------------------

puts "flow_antenna [check_antennas]"
