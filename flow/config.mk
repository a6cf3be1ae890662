FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = otter_fuse_seq
export DESIGN_NICKNAME = otter_fuse_seq
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,otter_fuse_clock_gate.sv otter_fuse_strobe.sv \
	otter_fuse_program.sv otter_fuse_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core's corner sits on the site grid (0.48 um by one 3.78 um row), so that the tracks of
# make_tracks.tcl pass over the cells' pins. The outer power ring ends 16.5 um outside the
# core, and its via stacks down to Metal1 clash with Metal3 pins at the die's edge unless
# the margin is wider than the platform's 17.5 um.
export DIE_AREA = 0 0 135.36 139.86
export CORE_AREA = 20.16 22.68 115.20 117.18
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.55

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
