# sabel_ctrl on ihp-sg13g2, for the stock ORFS flow (flow/run.sh)

DESIGN_HOME_SABEL := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SABEL_ROOT := $(abspath $(DESIGN_HOME_SABEL)/../..)

export DESIGN_NAME = sabel_ctrl
export DESIGN_NICKNAME = sabel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SABEL_ROOT)/rtl/sabel_ctrl.sv
export SDC_FILE = $(DESIGN_HOME_SABEL)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners, hold repaired to 0.1 ns
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' own grid
export MAKE_TRACKS = $(DESIGN_HOME_SABEL)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_HOME_SABEL)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack of each corner on its own, after extraction
export POST_FINAL_REPORT_TCL = $(DESIGN_HOME_SABEL)/corner_reports.tcl
