export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

# DESIGN_DIR comes from the flow; '=' defers it
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
# slang: typedef enum, int parameters, size casts
export SYNTH_HDL_FRONTEND = slang

# setup repaired at the slow corner, hold at the fast one
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold margin for routing and extraction
export HOLD_SLACK_MARGIN = 0.1

# about 200 cells
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
# plain port buffers: the flow's delay buffer is slow into the switch gates
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# SDC read again after CTS (post_cts.tcl): port budgets from the tree's mean arrival;
# SDC_FILE is unset there
export SKIP_CTS_REPAIR_TIMING = 1
export CLEAR_FRAME_SDC = $(DESIGN_DIR)/constraint.sdc
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# a free site beside conb_1 (npc.2)
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/pad_conb.tcl

# ABC reads the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 50000
