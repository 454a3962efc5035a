# ------------------------------------------------------------------------------
# config.mk    stock sky130hd flow settings for sar_logic
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SHEARCAP_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(SHEARCAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# Both Liberty corners, so that repair sees slow setup and fast hold
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
