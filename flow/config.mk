# TIMESAR controller for the ORFS flow

export DESIGN_NAME = timesar_ctrl
export DESIGN_NICKNAME = timesar_ctrl
export PLATFORM = ihp-sg13g2

TIMESAR_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
TIMESAR_ROOT := $(abspath $(TIMESAR_FLOW)/..)

# Sources and constraints
export VERILOG_FILES = $(TIMESAR_ROOT)/rtl/timesar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TIMESAR_FLOW)/timesar_ctrl.sdc

# The SDC is read again after the tree is built, when SDC_FILE is no longer set.
export TIMESAR_SDC = $(SDC_FILE)

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(TIMESAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TIMESAR_FLOW)/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Small clock buffers serve 8 pins at 16 MHz. The default buf_8 leaves raised
# the controller's power by a third.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# Dummy loads are left out because the final report's worst-path image stops at
# their unconnected outputs (GUI-0111) and leaves openroad waiting.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list {$(CTS_BUF_LIST)}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TIMESAR_FLOW)/post_cts.tcl

# Fill without decap
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
