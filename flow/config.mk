# cal_sar through ORFS on ihp-sg13g2

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 2
export OR_SEED   ?= 1

# Synthesis
# read_slang, built into this Yosys, takes the RTL as full SystemVerilog
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold is repaired 0.1 ns beyond zero, for the bench that times each corner alone
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.7

# The platform's tracks are off the cells' grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty limits every pin to a fanout of 8, the tree's leaves and root included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out because they break rule M1.b when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
