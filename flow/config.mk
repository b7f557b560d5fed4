# ---------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings of the chopper logic
# ---------------------------------------------------------------------------

LOGIC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ramsense_chopper
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW)/../rtl/ramsense_chopper.sv
export SDC_FILE      = $(LOGIC_FLOW)/ramsense_chopper.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The flow repairs both corners, as sign-off times them, and takes every
# Liberty view from the kit so that all three share one revision.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan, placement and routing
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, which slows routing threefold
export MAKE_TRACKS   = $(LOGIC_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# Decap cells placed after routing break the rules, so fill with fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
