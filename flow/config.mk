# ORFS design configuration of the test-mode counter (rtl/tm_counter.sv), platform ihp-sg13g2.
# Run by flow/flow.py (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run>),
# which also writes the three small Tcl hooks named below into $(WORK_HOME)/tcl.

FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME   = tm_counter
export PLATFORM      = ihp-sg13g2
# rtl/tm_counter_cosim.sv is the d_cosim wrapper, never synthesised.
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/tm_counter.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/tm_counter.sdc
# SDC_FILE is unset by the CTS stage: the post-CTS hook reads the SDC under this name.
export TM_SDC_FILE   = $(SDC_FILE)

# The SDC's periods are variables, which the platform's sed would pass to ABC as text:
# give ABC the fastest clock (osc, 50 ns) in ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# The flow repairs both Liberty corners (the stock flow repairs one otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: about 60 registers; a small core inside the platform's 17.5 um ring margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 x, 0.42 y on Metal1..Metal5) and a 0.3 layer adjustment.
export MAKE_TRACKS   = $(WORK_HOME)/tcl/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree: the SDC is sourced again after CTS, then timing repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/tcl/post_cts.tcl

# Fill: no decap cells; placed before detailed routing (PRE_DETAIL_ROUTE_TCL), they are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/tcl/pre_detail_route.tcl

# Fixed seed for the detailed router.
export OR_SEED = 42
