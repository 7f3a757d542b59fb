# ------------------------------------------------------------------
# config.mk  ORFS settings of the control on IHP SG13G2
# ------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Own names, since the flow clears its variables between stages
export CTRL_RTL = $(ROOT_DIR)/rtl/ctrl.sv
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# Same front end as the benches' netlist (scripts/synth_ctrl.tcl)
export SYNTH_HDL_FRONTEND = slang

# The platform's TopMetal1 straps need a core about 54 um wide (13.6 um of
# offset and 40 um of straps), which the control's 530 um2 of cells fill
# at 15%
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.60
export NUM_CORES        = 1

# ------------------------------------------------------------------
# Hand-placed cells
# ------------------------------------------------------------------

export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# Timing-driven placement starts by removing every buffer, the kept write
# data drivers among them
export GPL_TIMING_DRIVEN = 0

# The ports meet the decoder, precharge and mux over short wires, not pads
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap, placed ahead of detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
