# sinc3 decimator through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2). Read by flow/run.sh,
# which sets FLOW_HOOKS (its run-time Tcl hooks, outside the repository) and WORK_HOME.
# Settings marked (closing) follow `signoff help closing`, the traps met on this machine.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(FLOW_HOOKS),)
  $(error FLOW_HOOKS is not set: run flow/run.sh)
endif

export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sinc3.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is erased before CTS: the post-CTS hook reads it under this name (closing)
export SDM_FLOW_SDC = $(SDC_FILE)
# SystemVerilog (int parameters, logic, always_ff): Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Both corners repaired, with the kit's own Liberty (the SDC's numbers come from the same files);
# hold repaired to 0.1 ns so that sign-off's RC and rounding leave it positive (closing)
LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ~1,700 cells, ~23,000 um2: 55% of the core (a die of ~240 um square; 40% gave 275 um);
# the platform's 17.5 um core margin holds the power ring
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# Clock tree: Liberty's fanout limit of 8 binds leaves and root (closing)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree from the post-CTS hook, with the SDC read again (closing)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_HOOKS)/post_cts.tcl

# Routing tracks on the cells' grid, 0.48 x 0.42 on Metal1-5, layer adjustment 0.3 (closing)
export MAKE_TRACKS = $(FLOW_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl

# Fill without decap cells (closing)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two cores of the eight shared by the project's workers
export NUM_CORES = 2
