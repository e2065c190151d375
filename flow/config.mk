#------------------------------------------------------------------------------
# config.mk          stock flow settings for the control logic
#------------------------------------------------------------------------------
export DESIGN_NAME        = aaf_ctrl
export DESIGN_NICKNAME    = aaf_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(AAF_ROOT)/rtl/aaf_ctrl.sv
export SDC_FILE           = $(AAF_ROOT)/flow/aaf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
export DIE_AREA           = 0 0 130 130
export CORE_AREA          = 20 20 110 110
export PLACE_DENSITY      = 0.4

# Fill without the platform's decap cells, as signoff's closing notes for
# ihp-sg13g2 advise.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
