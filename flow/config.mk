# Decoder flow settings

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECODER_ROOT := $(patsubst %/,%,$(dir $(DECODER_FLOW)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dac_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECODER_ROOT)/rtl/dac_decoder.sv
export SDC_FILE = $(DECODER_FLOW)/constraint.sdc

# Keep the SDC path under a name of our own
# The flow unsets SDC_FILE after synthesis, and post_cts.tcl reads the SDC again.
export DECODER_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DECODER_FLOW)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Repair after the tree in post_cts.tcl, where the SDC sees the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl

# Fill
# Leave the decap cells out, because fill goes in after detailed routing, which
# never saw their Metal1.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Threads
export NUM_CORES = 2

# Reports
export POST_FINAL_REPORT_TCL = $(DECODER_FLOW)/final_report.tcl
