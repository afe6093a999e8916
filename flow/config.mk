# NAVE-TALLY logic on sky130hd, for the stock ORFS flow

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nave_tally_logic
export DESIGN_NICKNAME = nave_tally
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, nave_tally_pkg.sv nave_tally_counter.sv \
  nave_tally_raw.sv nave_tally_horner_step.sv nave_tally_correction.sv nave_tally_logic.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/nave_tally_logic.sdc

# The SDC is sourced again after the clock tree, when the flow has unset SDC_FILE.
export NAVE_TALLY_SDC = $(SDC_FILE)

# The flow's SDC times the tap counters at the slow corner's period, where they are tightest.
export TAP_PERIOD_NS := $(shell awk '$$1 == "slow_cold" {print $$2}' $(PROJECT_ROOT)/flow/tap_clock.txt)

# Synthesis
# -noabc keeps Yosys' fast adders, and abc hangs with a long TMPDIR.
export SYNTH_ARGS = -noabc
export TMPDIR = /tmp

# Corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The placer's routability passes took 1.5 to 3 minutes, and global routing found
# no overflow without them.
export GPL_ROUTABILITY_DRIVEN = 0

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.30
export SKIP_LAST_GASP = 1

# Timing is repaired once, after the clock tree, to keep the run near 10 minutes.
# Sign-off slack then shows what routing changed.
export SKIP_INCREMENTAL_REPAIR = 1

# Input and output budgets follow the clock tree, so the flow repairs timing
# only once the SDC has been read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# signoff runs its benches with OMP_NUM_THREADS=1, which plain nproc follows, and on one
# thread the flow ran past 25 minutes. In CI the flow shares the machine with other
# simulations, so its waiting threads sleep instead of spinning.
export NUM_CORES := $(shell nproc --all)
export OMP_WAIT_POLICY = PASSIVE
