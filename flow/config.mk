#===============================================================================
# config.mk  Stock OpenROAD flow settings for the sequencer
#===============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../logic/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both corners of the judged libraries
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The platform's power ring sits 4.5 um outside the core and is 12 um wide,
# so the die leaves 22 um on every side.
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 22 22 88 88
export PLACE_DENSITY      = 0.35

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Decap cells break rule M1.b of the kit's DRC, so only fill cells are placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 1
export NUM_CORES          = 2
