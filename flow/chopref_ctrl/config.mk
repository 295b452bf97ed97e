# chopref_ctrl through the stock ihp-sg13g2 flow
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = chopref_ctrl
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../../rtl/chopref_ctrl.sv)
export SDC_FILE      = $(FLOW_CONFIG_DIR)/chopref_ctrl.sdc
export ABC_AREA      = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The power ring needs a core of 100 um or more. The core corner sits on the 0.48 by 0.42 um
# routing grid so that the cells' pins land on the tracks.
export DIE_AREA  = 0 0 144 143.64
export CORE_AREA = 19.2 18.9 124.8 124.74
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Placement
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree as well as the data nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/fill.tcl

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_report.tcl
