export DESIGN_NAME = code_logic
export PLATFORM = ihp-sg13g2

# SOURCES
KOHL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KOHL_ROOT := $(abspath $(KOHL_FLOW)/..)
export VERILOG_FILES = $(KOHL_ROOT)/rtl/code_logic.sv
export SDC_FILE = $(KOHL_FLOW)/code_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# DVDD runs from 1.08 to 1.32 V over -20 to 85 C, inside the kit's slow and fast views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with 0.1 ns to spare, for the step from the router's estimate to the
# final extraction.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of about 100 um and 20 um between core and die edge. The
# core's corners sit on both track pitches, and its lower edge on the 3.78 um row grid
# (the floorplan moves it there otherwise).
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 22.68 120.96 120.96
export MAKE_TRACKS = $(KOHL_FLOW)/make_tracks.tcl
export IO_CONSTRAINTS = $(KOHL_FLOW)/io.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(KOHL_FLOW)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
