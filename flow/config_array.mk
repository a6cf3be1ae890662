FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = otter_fuse_array_seq
export DESIGN_NICKNAME = otter_fuse_array_seq

# SOURCES
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,otter_fuse_clock_gate.sv otter_fuse_strobe.sv \
	otter_fuse_program.sv otter_fuse_array_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint_array.sdc

# FLOORPLAN
# The core is 484 sites by 61 rows, with the margins of config.mk.
export DIE_AREA = 0 0 272.64 275.94
export CORE_AREA = 20.16 22.68 252.48 253.26

# CLOCK TREE
# CTS_ARGS takes the place of the arguments that ORFS builds, so it repeats the settings of
# common.mk and adds -apply_ndr none. The tool's default doubles the spacing on the clock's
# root nets. The last detailed-route error of the 16-fuse run is a Metal2 spacing on its root
# net, and one such Metal2 error of the array took a stubborn-tiles pass over the whole die
# of 8 CPU minutes.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) -apply_ndr none

include $(FLOW_DIR)/common.mk
