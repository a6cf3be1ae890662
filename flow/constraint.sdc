current_design otter_fuse_seq

# ORFS takes the synthesis clock period from this line of the design's own SDC
set clk_period 20.0

# LOADS
set_load 0.040 [get_ports {wl[*]}]      ;# 16u/8u input inverter of row_driver, 20 um of wire
set_load 0.090 [get_ports ren]          ;# replica select, bleed switches, clears
set_load 0.090 [get_ports {vsel pulse}] ;# level shifters, taken at ren's load

source $::env(SEQUENCER_COMMON_SDC)
