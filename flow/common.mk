# Shared flow settings

export PLATFORM = ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# Repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 applies to the tree's buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree
# The stock repair after the tree is replaced by post_cts.tcl, which reloads
# the constraints with propagated clocks first. SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export RAITUNE_SDC = $(SDC_FILE)

# Inputs gate the clocks ahead of the registers, and the stock metrics
# report never ends on such a design.
export SKIP_REPORT_METRICS = 1

# Routing grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Power grid and margins of a small macro
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export CORE_MARGIN = 2
