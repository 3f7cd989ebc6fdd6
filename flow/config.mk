# Search logic and divider on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WINXO_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = xo_logic
export DESIGN_NICKNAME = xo_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WINXO_ROOT)/rtl/xo_search.sv $(WINXO_ROOT)/rtl/xo_divider.sv $(WINXO_ROOT)/rtl/xo_logic.sv
export SDC_FILE = $(FLOW_DIR)/xo_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree of the bench clock within the library's fanout limit of 8, built of sg13g2_buf_2 and
# without delay buffers. PRE and the divider's gated clocks get no tree and no dummy loads,
# because none of them has more than five sinks and a buffer on PRE costs about 0.06 uA at tt.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_2 -no_insertion_delay -dont_use_dummy_load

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
