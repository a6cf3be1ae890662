.subckt otter_fuse vdd vss clk rst_n ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done
* nwell joins vg here, which ties the gate and well of every body-biased PMOS
xcore ibias ren sae bl dout vg vg vdd vss sense_core
xcolumn bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss fuse_column
xseq vdd vss clk rst_n dout ren sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq
.ends otter_fuse
