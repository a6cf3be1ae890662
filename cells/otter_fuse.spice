.subckt otter_fuse vdd vss vprog clk rst_n prog addr0 addr1 addr2 addr3 ibias
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done

* READ PATH
* nwell joins vg here, which ties the gate and well of every body-biased PMOS
xcore ibias ren sae bl dout vg vg vdd vss sense_core
xswitch bl bf ren vss column_switch
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss fuse_column

* ROW DRIVERS
xdriver0 wl0 mode rd g0 vwl vdd vss row_driver
xdriver1 wl1 mode rd g1 vwl vdd vss row_driver
xdriver2 wl2 mode rd g2 vwl vdd vss row_driver
xdriver3 wl3 mode rd g3 vwl vdd vss row_driver
xdriver4 wl4 mode rd g4 vwl vdd vss row_driver
xdriver5 wl5 mode rd g5 vwl vdd vss row_driver
xdriver6 wl6 mode rd g6 vwl vdd vss row_driver
xdriver7 wl7 mode rd g7 vwl vdd vss row_driver
xdriver8 wl8 mode rd g8 vwl vdd vss row_driver
xdriver9 wl9 mode rd g9 vwl vdd vss row_driver
xdriver10 wl10 mode rd g10 vwl vdd vss row_driver
xdriver11 wl11 mode rd g11 vwl vdd vss row_driver
xdriver12 wl12 mode rd g12 vwl vdd vss row_driver
xdriver13 wl13 mode rd g13 vwl vdd vss row_driver
xdriver14 wl14 mode rd g14 vwl vdd vss row_driver
xdriver15 wl15 mode rd g15 vwl vdd vss row_driver

* PROGRAM PATH
xsupply vsel mode rd vwl vdd vprog vss wl_supply
xheader pulse ren vsel ibias bf vwl vdd vprog vss prog_header

* SEQUENCER
xseq vdd vss clk rst_n prog addr0 addr1 addr2 addr3 dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq
.ends otter_fuse
