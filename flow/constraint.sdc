# ============================================================================
# constraint.sdc       50 MHz clock of pwcdc_readout, 5% derate
# ============================================================================

current_design pwcdc_readout

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Every path is derated by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------
# The falling-edge registers exchange data with the rest only through plain
# copies (the reset and the falling-edge counts), so the half-cycle paths
# are timed as they are, with no exception.

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# vo1, vo2 and conv_rst come from the analog macro and rst_n and dither_en
# from the host, all asynchronous to clk. Each enters a 2-flop synchroniser,
# so no path from these ports is timed.

set_false_path -from [get_ports {vo1 vo2 conv_rst rst_n dither_en}]
set_input_transition 0.5 [all_inputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The host samples n1, n2, valid, stalled, x, x_valid and x_flag on the
# same clock. dth drives the analog macro's hold and is timed the same way.

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
