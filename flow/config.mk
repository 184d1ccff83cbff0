# ==============================================================================
# config.mk  Trim sequencer through the stock sky130hd flow
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------

export PLATFORM           = sky130hd
export DESIGN_NAME        = hv_trimseq
export DESIGN_NICKNAME    = hv_trimseq
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/hv_trimseq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -----------------------------------------------------------------
# The logic runs from VOUT (0.6 to 1.2 V), and the tester forces 0.9 V in trim
# mode. ss_n40C_1v28 is the nearest Liberty the kit has, so the slow corner is
# timed above the real supply and the clock keeps a wide margin for that.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ---- Floorplan ---------------------------------------------------------------

export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5 5 65 65
export PLACE_DENSITY      = 0.55

# Pins face the core and the macro's lower edge, see pins.tcl
export IO_CONSTRAINTS     = $(FLOW_DIR)/io_constraints.tcl

# ---- Reports -----------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
