* otter-fuse access reads: the sense core on the column and its drivers, run by the sequencer
* Shared by the access bench and the model's transistor run, which include it after the cells;
* benches/access_control.spice runs it and writes access.txt.

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read the tolerance at 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* CLOCK AND RESET
* 50 MHz with 100 ps edges through 1 kohm. Reset is released after the first clock edge,
* because a release ahead of it left the co-simulated sequencer with no outputs.
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k
vprogn prog 0 0
vaddr addr 0 0

* FUSES
* Rows 2 and 4 read 800 ohm after 300 ohm and after an open fuse, so X starts them from either
* side of VG. The others read 1 kohm first, then 300 ohm, 10 kohm, an open fuse, 300 ohm after
* it and 1 kohm after 300 ohm.
.param rfuse0=1k rfuse1=300 rfuse2=800 rfuse3=1e9
.param rfuse4=800 rfuse5=10k rfuse6=1e9 rfuse7=300
.param rfuse8=1k rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* ROW DRIVERS
* the ten rows read; the walk does not reach rows 10 to 15 in this run
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
xdriver3 wl3 mode rd g3 vwl vdd 0 row_driver
xdriver4 wl4 mode rd g4 vwl vdd 0 row_driver
xdriver5 wl5 mode rd g5 vwl vdd 0 row_driver
xdriver6 wl6 mode rd g6 vwl vdd 0 row_driver
xdriver7 wl7 mode rd g7 vwl vdd 0 row_driver
xdriver8 wl8 mode rd g8 vwl vdd 0 row_driver
xdriver9 wl9 mode rd g9 vwl vdd 0 row_driver
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0

* READ PATH
* vj carries the well current of every gate-and-well-tied PMOS
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
xswitch bl bf ren 0 column_switch
vj nwell vg 0
xsequencer vdd 0 clk rst_n prog addr addr addr addr dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq
