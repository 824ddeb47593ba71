# sar_logic on sg13g2_stdcell, through the stock ORFS flow (flow/run.sh)
LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW)/..)

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

# source and constraints
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_FLOW)/constraint.sdc
export LOGIC_SDC          = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 15625

# both corners are repaired, since sign-off takes the worse of the two
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# Die and core corners sit on the 0.48 x 0.42 um routing grid and the 3.78 um rows.
# The margin of about 19 um holds the stock TopMetal power ring.
export DIE_AREA  = 0 0 119.04 117.18
export CORE_AREA = 19.2 18.9 99.84 98.28
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# timing repair after the tree, with the SDC read again in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# routing
# The platform's tracks miss the cell pin grid, which slows detailed routing a lot.
export MAKE_TRACKS   = $(LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# fixed router seed
export OR_SEED = 1
