source /opt/signoff/sdc.tcl

# CLOCK
# The high phase is the short end of the 45 to 55% duty range, because the strobe's
# falling-edge flop takes sense on the falling edge.
create_clock -name clk -period $clk_period -waveform {0 9.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n prog addr[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dout] ;# the sense latch's output inverter
set_load 0.010 [get_ports sae]                                  ;# StrongARM clock inverter
set_load 0.010 [get_ports {q[*] done}]

set outside [at_mean_arrival clk]

# INPUTS
# dout settles within 4 ns of the strobe, which rises on the falling edge, at 11 ns for a
# 55% duty. ren low clears the sense latch on the edge that samples row 15, so dout may
# change right after a rising edge.
set_input_delay {*}$outside -max 15.0 [get_ports dout]
set_input_delay {*}$outside -min 0.0 [get_ports dout]

# rst_n is asserted asynchronously and released through the two-flop synchroniser, so its
# path keeps a bound of one period and no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# prog and addr are static around the release of rst_n and are taken by the edge that
# releases the synchronised reset, so they are bounded like rst_n.
set_input_delay {*}$outside 0.0 [get_ports {prog addr[*]}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {prog addr[*]}]
set_false_path -hold -from [get_ports {prog addr[*]}]

# OUTPUTS
# wl and ren must be at the row selects 5 ns before the earliest strobe at 9 ns, and vsel and
# pulse are held to the same. sae comes from the strobe's two phase flops half a period after
# wl, whose skew make gates measures on transistors, and has no data check.
set_output_delay {*}$outside -max 16.0 [get_ports {wl[*] ren vsel pulse}]
set_output_delay {*}$outside -min 0.0 [get_ports {wl[*] ren vsel pulse}]
set_output_delay {*}$outside -max 4.0 [get_ports {q[*] done}]
set_output_delay {*}$outside -min 0.0 [get_ports {q[*] done}]
