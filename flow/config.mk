FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = viora_logic
export DESIGN_NICKNAME = viora_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/viora_logic.sv
export SDC_FILE = $(FLOW_FOLDER)/viora_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid route in about a third of the platform's time.
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/report.tcl
