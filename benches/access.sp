otter-fuse access bench: ten reads on the sequencer's timing, from ren low

.include cells/sense_core.spice
.include benches/sequencer_cosim.spice

* SUPPLY AND BIAS
.param ibias=10u   ; rows read the tolerance at 8u and 12u
vdd vdd 0 {vdd}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* CLOCK AND RESET
* 50 MHz with 100 ps edges through 1 kohm. Reset is released after the first clock edge,
* because a release ahead of it left the co-simulated sequencer with no outputs.
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k

* FUSES
* Rows 2 and 4 read 800 ohm after 300 ohm and after an open fuse, so X starts them from either
* side of VG. The others read 1 kohm first, then 300 ohm, 10 kohm, an open fuse, 300 ohm after
* it and 1 kohm after 300 ohm.
.param rfuse0=1k rfuse1=300 rfuse2=800 rfuse3=1e9
.param rfuse4=800 rfuse5=10k rfuse6=1e9 rfuse7=300
.param rfuse8=1k rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300
xcolumn bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 fuse_column

* READ PATH
* vj carries the well current of every gate-and-well-tied PMOS
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
vj nwell vg 0
xsequencer vdd 0 clk rst_n dout ren sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq

.control
set wr_singlescale
set wr_vecnames
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(sae) v(dout) v(vg) v(bl) i(vj) v(xcore.x) v(xcore.vc)
+ v(xcolumn.f0) v(xcolumn.f1) v(xcolumn.f2) v(xcolumn.f3) v(xcolumn.f4)
+ v(xcolumn.f5) v(xcolumn.f6) v(xcolumn.f7) v(xcolumn.f8) v(xcolumn.f9)
tran 0.2n 300n
wrdata access.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(sae) v(dout) v(vg) v(bl) i(vj) v(xcore.x) v(xcore.vc)
+ v(xcolumn.f0) v(xcolumn.f1) v(xcolumn.f2) v(xcolumn.f3) v(xcolumn.f4)
+ v(xcolumn.f5) v(xcolumn.f6) v(xcolumn.f7) v(xcolumn.f8) v(xcolumn.f9)
.endc
.end
