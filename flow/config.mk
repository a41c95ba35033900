export DESIGN_NAME = puf_ctrl
export DESIGN_NICKNAME = puf_ctrl
export PLATFORM = ihp-sg13g2

# The run script copies the RTL and these files into one run folder beside this file.
FLOW_INPUTS := $(dir $(abspath $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_INPUTS)puf_ctrl.sv
export SDC_FILE = $(FLOW_INPUTS)puf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both corners are loaded through placement and routing, so repair sees setup at slow and hold at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_INPUTS)tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_INPUTS)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
