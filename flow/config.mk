FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

# DESIGN
export DESIGN_NAME = chop_sequencer
export DESIGN_NICKNAME = chop_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/chop_sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# CORNERS
# The kit's Liberty files are a later revision than the platform's copies.
# Synthesis maps to the kit's slow corner, so every step reads one revision.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is set by the power grid, whose TopMetal2 straps need about 55 um
# of core width, rather than by the cells (about 900 um2).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Liberty's fanout limit of 8 also binds the clock tree, so the leaf
# clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are kept out of the fill, which runs after detailed routing,
# because they are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
