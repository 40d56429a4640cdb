# ==============================================================================
# config.mk: sar_trim through the stock sky130hd flow
# ==============================================================================
# Read by the stock flow's Makefile (DESIGN_CONFIG); paths follow this file.

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = sar_trim
export DESIGN_NICKNAME    = sar_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_trim.sdc

# ---- Corners: both ends of the column's range --------------------------------
# slow: ss, 1.60 V, -40 C, as ss_cold; at this supply slower than 100 C
# fast: ff, 1.95 V, -40 C, the fastest cells (hold); no 1.98 V view
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan: ~100 cells, 1100 um^2 after synthesis, core half full --------
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.74 54.4
export PLACE_DENSITY  = 0.55

# ---- Repair ------------------------------------------------------------------
# margins in ns over the derated checks
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ---- Port budgets from the built tree ----------------------------------------
# The stock repair after the tree would time the ports from the bare clock:
# it is skipped, and post_cts.tcl reads the SDC again once the tree exists,
# so the port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SAR_TRIM_SDC           = $(FLOW_DIR)/sar_trim.sdc
