current_design otter_fuse_seq

# ORFS takes the synthesis clock period from this line of the design's own SDC
set clk_period 20.0

# LOADS
# Loads are taken from the cells at 1.5 fF per um of lv gate and 1.55 fF per um of hv gate, as
# for the array's sequencer. ren carries the column isolation Mi (400u of hv gate) beside the
# core's replica select and bit replica (600u).
set_load 0.040 [get_ports {wl[*]}]      ;# 16u/8u input inverter of row_driver, 20 um of wire
set_load 1.700 [get_ports ren]          ;# 1000u hv and 60u lv, 300 um of wire
set_load 0.150 [get_ports vsel]         ;# 93u in header_reference and wl_supply
set_load 0.260 [get_ports pulse]        ;# 160u pulse switch and 10u hv level shifter

source $::env(SEQUENCER_COMMON_SDC)
