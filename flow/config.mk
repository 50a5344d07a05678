# SAR sequencer in the stock flow

export DESIGN_NAME = sar_sequencer
export PLATFORM    = ihp-sg13g2

# Locate the design's files from this folder
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_FILES)/../rtl/sar_sequencer.sv)
export SDC_FILE      = $(FLOW_FILES)/constraint.sdc

# Both corners of the kit's stdcells
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of 100 um or more, and the cells fill about 70% of it.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 25 25 125 125
export PLACE_DENSITY = 0.75

# Tracks on the cells' grid
# The platform's tracks miss the 0.48 by 0.42 um grid of the cells' pins.
export MAKE_TRACKS   = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill cells only
# Decap cells placed after routing break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
