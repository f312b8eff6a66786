export DESIGN_NAME = cal_fsm
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# read_slang is built into this Yosys, so the stock slang front end takes the SystemVerilog as it is
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/cal_fsm.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the cts stage unsets SDC_FILE, so the hook reads the constraints under this name
export CAL_FSM_SDC = $(FLOW_DIR)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the clock's mean arrival, which exists only once the tree is built,
# so timing is repaired in the hook after the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed as fill are left out, so fill is made of filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
