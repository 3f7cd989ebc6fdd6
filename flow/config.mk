# Search logic on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WINXO_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = xo_search
export DESIGN_NICKNAME = xo_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WINXO_ROOT)/rtl/xo_search.sv
export SDC_FILE = $(FLOW_DIR)/xo_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, and global routing with less capacity per layer
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repair after the tree is built, against propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WINXO_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Slack per corner on the final database
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
