# ---------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for wake_sequencer
# ---------------------------------------------------------------

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME        = wake_sequencer
export DESIGN_NICKNAME    = wake_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc
export WORK_HOME          = $(SEQUENCER_ROOT)/build/flow

# corners, from the kit's own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SEQUENCER_ROOT)/flow/make_tracks.tcl

# clock tree, held to the kit's fanout limit of 8 like every net
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in POST_CTS_TCL instead of by the
# stock step, so that the constraints are read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# routing
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# run
export NUM_CORES = 2
export OR_SEED   = 7
