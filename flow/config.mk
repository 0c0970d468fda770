# ORFS configuration of the slot sequencer

PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = balfilt_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/balfilt_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/balfilt_seq.sdc

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is far larger than the cells need, because the stock power grid
# wants about 54 um each way for its TopMetal straps. Both origins sit on the
# cell grid (0.48 um sites, 3.78 um rows), so the tracks line up with the pins.
export DIE_AREA = 0 0 103.68 98.28
export CORE_AREA = 18.24 18.9 85.44 79.38
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill
# Decaps are left out of the fill, which goes in after detailed routing,
# because they carry Metal1 shapes inside the cell that the router has not seen.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
