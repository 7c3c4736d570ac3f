# Phase accumulator flow settings

CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME = phase_accumulator
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CONFIG_DIR)/../phase_accumulator.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give abc the period as a number; the platform reads it from the SDC only when written there as one.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring sits outside the core, so the core keeps about 20 um from the die edge and over 100 um
# each way. The pipelined accumulator holds about 370 flip-flops, some 26000 um2 of cells with the clock
# tree, so the core is about 200 um square and two thirds full.
# Its corners sit on the site width in x and on the row height in y, so the tracks of tracks.tcl,
# counted from the die's corner, pass over every cell pin.
export DIE_AREA = 0 0 240.48 245.7
export CORE_AREA = 20.16 22.68 220.32 223.02
export MAKE_TRACKS = $(CONFIG_DIR)/tracks.tcl
export PLACE_DENSITY = 0.60

# Placement
# One free site either side of each cell leaves the router room at the pins; without it, two Metal2
# spacing faults held detailed routing for an extra minute.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Read the constraints again once the tree is built, so the port budgets count from the registers' mean clock
# arrival, and leave timing repair to global routing, which then sees those budgets.
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill
# Decap cells break rule M1.b in the kit's DRC, so rows are filled with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Route
export FASTROUTE_TCL = $(CONFIG_DIR)/global_route.tcl
export OR_SEED = 7
