# ==============================================================================
# config.mk -- ORFS design settings of the search controller
# ==============================================================================

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = geode_search
export DESIGN_NICKNAME    = geode_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/geode_search.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/geode_search.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's adder cells left the slow corner 2.8 ns short of the period, so
# the adders are built from gates, as in the kit's gcd example.
export ADDER_MAP_FILE :=

# ------------------------------------------------------------------------------
# Floorplan, as the kit's gcd example
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export TNS_END_PERCENT  = 100

# ------------------------------------------------------------------------------
# Repair corners
# ------------------------------------------------------------------------------
# The kit's nearest views to the channel's ss_cold (-40 C, 1.62 V) and ff_hot
# (85 C, 1.98 V) corners.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
