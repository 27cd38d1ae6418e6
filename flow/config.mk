# ---------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of the sequencers
# ---------------------------------------------------------------

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design, chosen by SEQUENCER_DESIGN on the make command line
SEQUENCER_DESIGN ?= wake_sequencer

ifeq ($(SEQUENCER_DESIGN),wake_sequencer)
SEQUENCER_RTL      := $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
SEQUENCER_SDC_FILE := $(SEQUENCER_ROOT)/flow/constraint.sdc
else ifeq ($(SEQUENCER_DESIGN),bank_sequencer)
SEQUENCER_RTL      := $(SEQUENCER_ROOT)/rtl/bank_sequencer.sv $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
SEQUENCER_SDC_FILE := $(SEQUENCER_ROOT)/flow/bank_constraint.sdc
else
$(error SEQUENCER_DESIGN=$(SEQUENCER_DESIGN) is not a sequencer of this project)
endif

export DESIGN_NAME        = $(SEQUENCER_DESIGN)
export DESIGN_NICKNAME    = $(SEQUENCER_DESIGN)
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_SDC_FILE)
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

# The bank's tree is built without dummy loads. Their outputs have no net,
# so the routed parasitics could not annotate them. CTS_ARGS replaces the
# stock arguments, which are repeated here.
ifeq ($(SEQUENCER_DESIGN),bank_sequencer)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load
endif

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
