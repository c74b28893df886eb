# Mocspan logic on sky130hd

export DESIGN_NAME = mocspan_logic
export DESIGN_NICKNAME = mocspan_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(MOCSPAN_ROOT)/,$(MOCSPAN_RTL))
export SDC_FILE = $(MOCSPAN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep each block as its own hierarchy so that power can be reported by block
export SYNTH_HIERARCHICAL = 1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair at both sign-off corners, not at the typical one alone
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Pad tie cells, which break npc.2 beside some cells
export PRE_DETAIL_PLACE_TCL = $(MOCSPAN_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(MOCSPAN_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(MOCSPAN_ROOT)/flow/padding.tcl

# Leave the outputs unbuffered, because a port buffer costs a quarter of the
# 2.1 ns output budget at the slow corner and each output drives one buf_1
export BUFFER_PORTS_ARGS = -inputs

# Build the tree without delay buffers that balance the ungated registers
# against the clock gates, since their latency also counts in the output budget
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
