# tapir_sequencer on sg13g2_stdcell
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = tapir_sequencer
export DESIGN_NICKNAME = tapir_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tapir_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tapir_sequencer.sdc
export TAPIR_SDC = $(SDC_FILE)

# Both corners repaired, at 5% derate from the SDC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is read again once the tree is built, so that the port delays count from the
# registers' clock arrival, and timing is repaired only then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Decap cells break rule M1.b, so the rows are filled with plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

export OR_SEED = 1
