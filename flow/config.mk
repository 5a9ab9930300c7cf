# ============================================================================
# config.mk            stock flow settings of pwcdc_readout
# ============================================================================

export DESIGN_NAME     = pwcdc_readout
export DESIGN_NICKNAME = pwcdc_readout
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PWCDC_ROOT)/rtl/pwcdc_counter.sv \
                            $(PWCDC_ROOT)/rtl/pwcdc_ratio.sv \
                            $(PWCDC_ROOT)/rtl/pwcdc_readout.sv
export SDC_FILE           = $(PWCDC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The flow repairs one corner unless both are named. The libraries at 1.60 V
# and 1.95 V bracket the 1.71 to 1.89 V host rail. The kit has no slow
# library above 100 C, so the slow corner stops 5 C short of the range.

export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
