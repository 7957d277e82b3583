# ORFS configuration of the channel logic on sky130hd
# PIAZ_ROOT is the project's root, given by flow/run.tcl

export DESIGN_NAME = piaz_logic
export PLATFORM = sky130hd

# Read the RTL from the tree at run time
export VERILOG_FILES = $(PIAZ_ROOT)/flow/piaz_logic.sv $(PIAZ_ROOT)/rtl/piaz_seq.sv $(PIAZ_ROOT)/rtl/piaz_tot.sv
export SDC_FILE = $(PIAZ_ROOT)/flow/piaz_logic.sdc

# Repair and report at the slow and fast corners of the kit
PIAZ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PIAZ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PIAZ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Keep the hand-instantiated clock gates and delay cells, except while the
# clock tree is built, and repair timing after the tree in flow/post_cts.tcl
export POST_SYNTH_TCL = $(PIAZ_ROOT)/flow/post_synth.tcl
export PRE_CTS_TCL = $(PIAZ_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(PIAZ_ROOT)/flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Floorplan of a block of about a hundred cells
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export NUM_CORES = 2

# Place without timing. Timing-driven placement first strips every buffer
# that is not kept, and its resizer stopped (RSZ-3006) on the reset net into
# the kept delay cell.
export GPL_TIMING_DRIVEN = 0
