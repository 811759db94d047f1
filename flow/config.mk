# clear-frame sequencer through ORFS's stock flow on sky130hd (flow/run.sh runs it from build/flow/).
# DESIGN_DIR is this folder (the flow derives it from DESIGN_CONFIG, which run.sh gives as an
# absolute path); the recursive '=' lets the lines below use it before the flow sets it.
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
# The RTL uses typedef enum, int parameters and size casts: read it with slang (built into Yosys).
export SYNTH_HDL_FRONTEND = slang

# Repair both ends of the timing window: setup at the slow corner, hold at the fast one. Both
# Liberty files bracket the sequencer's rail (vdig 1.71 to 1.89 V, -40 to 85 C).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.1 ns beyond zero so routing and extraction can't eat it.
export HOLD_SLACK_MARGIN = 0.1

# About 200 cells: a small square core at 40% use, 2 um from the die edge.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
# Each port gets a plain buffer (the flow's own pick is a delay buffer, slow into the switch gates).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The port budgets count from the clock tree's mean arrival (/opt/signoff/sdc.tcl), so the SDC is
# read again once the tree exists and timing is repaired then, not inside CTS (post_cts.tcl).
# SDC_FILE is unset by that stage, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export CLEAR_FRAME_SDC = $(DESIGN_DIR)/constraint.sdc
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# conb_1 keeps a site free on either side wherever placement is legalised (pad_conb.tcl).
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/pad_conb.tcl

# ABC takes the period in ps; the flow's own guess reads the SDC's 50 (ns) as 50 ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000
