export DESIGN_NAME = sherot_logic
export PLATFORM = ihp-sg13g2

SHEROT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SHEROT_FLOW)/../rtl/sherot_logic.sv
export SDC_FILE = $(SHEROT_FLOW)/constraint.sdc

# yosys's own reader stops on the replication in spread()
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.7

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(SHEROT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SHEROT_FLOW)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
