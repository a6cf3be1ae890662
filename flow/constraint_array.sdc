current_design otter_fuse_array_seq

# ORFS takes the synthesis clock period from this line of the design's own SDC
set clk_period 20.0

# LOADS
# Loads are taken from the array's cells at 1.5 fF per um of lv gate (sg13g2_inv_8 in the typ
# Liberty) and 1.55 fF per um of hv gate (200u/0.45u takes 0.41 pC to 1.32 V). ren carries the
# replica select and bit replica of the core, 600u of hv gate, straight from the port.
set_load 0.150 [get_ports {wl[*]}]             ;# 64u/32u input inverter of array_row_driver
set_load 0.065 [get_ports {col[*] park}]       ;# 15u in column_select and its 40 fF of wire
set_load 0.060 [get_ports {pcol[*]}]           ;# 10u hv and 3u lv in column_program, 40 fF of wire
set_load 1.150 [get_ports ren]                 ;# 600u hv and 120u lv, 500 um of wire
set_load 0.150 [get_ports vsel]                ;# 93u in header_reference and wl_supply
set_load 0.260 [get_ports pulse]               ;# 160u pulse switch and 10u hv level shifter

source $::env(SEQUENCER_COMMON_SDC)

# SELECTS
# The column selects and park are held to the bound of wl, and the column program outputs to
# that of vsel and pulse.
set_output_delay {*}$outside -max 16.0 [get_ports {col[*] park pcol[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {col[*] park pcol[*]}]
