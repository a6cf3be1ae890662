* otter-fuse access reads: the sense core on the column and its drivers, run by the sequencer
* Shared by the access bench and the model's transistor run, which include it after the cells,
* the sequencer's view and benches/header_read.spice; benches/access_control.spice runs it and
* writes access.txt.

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read the tolerance at 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* CLOCK AND RESET
* The digital 50 MHz clock (benches/clock.spice). Reset is released after the first clock edge,
* because a release ahead of it left the co-simulated sequencer with no outputs.
.include benches/clock.spice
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
* the ten rows read; the run ends with row 9's read, so rows 10 to 15 have no drivers and the view
* leaves out their wordline buffers
.param seq_rows=10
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

* COLUMN AND PROGRAM PATH
* The wordline supply as built, which the well fault of its VDD switch needs, and the header's
* read state (benches/header_read.spice). The read state leaves the header's reference off
* ibias, whose junctions and precharge load the clamp bias: against the whole header the read
* history moved by up to 0.4 mV at tt, fast, sf and fs (0.02 mV at slow), and every other figure
* by under 0.6% of its margin.
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 0 column_access
xsupply vsel mode rd vwl vdd vprog 0 wl_supply
xheader ren vsel bf vdd vprog 0 header_read

* Rows 0 to 9 as in fuse_column. Rows 10 to 15 stay idle, their gates at vss as an idle driver
* holds them, so they are one bit device of six times the width, fingers, areas and perimeters,
* on their six fuses in parallel, with six stubs.
.subckt column_access bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vss
rf0 bf f0 {rfuse0}
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf1 bf f1 {rfuse1}
xmb1 f1 g1 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf2 bf f2 {rfuse2}
xmb2 f2 g2 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf3 bf f3 {rfuse3}
xmb3 f3 g3 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf4 bf f4 {rfuse4}
xmb4 f4 g4 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf5 bf f5 {rfuse5}
xmb5 f5 g5 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf6 bf f6 {rfuse6}
xmb6 f6 g6 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf7 bf f7 {rfuse7}
xmb7 f7 g7 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf8 bf f8 {rfuse8}
xmb8 f8 g8 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf9 bf f9 {rfuse9}
xmb9 f9 g9 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rfidle bf fidle {1/(1/rfuse10 + 1/rfuse11 + 1/rfuse12 + 1/rfuse13 + 1/rfuse14 + 1/rfuse15)}
xmbidle fidle vss vss vss sg13_hv_nmos w=1200u l=0.45u ng=120 as=250.8p ad=228p ps=1370.4u pd=1245.6u
cbf bf vss 40f
cf0 f0 vss 3f
cf1 f1 vss 3f
cf2 f2 vss 3f
cf3 f3 vss 3f
cf4 f4 vss 3f
cf5 f5 vss 3f
cf6 f6 vss 3f
cf7 f7 vss 3f
cf8 f8 vss 3f
cf9 f9 vss 3f
cfidle fidle vss 18f
.ends column_access

* READ PATH
* vj carries the well current of every gate-and-well-tied PMOS
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
xswitch bl bf ren 0 column_switch
vj nwell vg 0
xsequencer vdd 0 clk rst_n prog addr addr addr addr dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step
