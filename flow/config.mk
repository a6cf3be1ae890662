FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = otter_fuse_seq
export DESIGN_NICKNAME = otter_fuse_seq

# SOURCES
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,otter_fuse_strobe.sv \
	otter_fuse_program.sv otter_fuse_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
# The core's corner sits on the site grid (0.48 um by one 3.78 um row), so that the tracks of
# make_tracks.tcl pass over the cells' pins. The outer power ring ends 16.5 um outside the
# core, and its via stacks down to Metal1 clash with Metal3 pins at the die's edge unless
# the margin is wider than the platform's 17.5 um.
export DIE_AREA = 0 0 135.36 139.86
export CORE_AREA = 20.16 22.68 115.20 117.18

include $(FLOW_DIR)/common.mk
