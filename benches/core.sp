otter-fuse core bench: the drawn sense core on a bench column, five reads in both orders

.include cells/sense_core.spice
* ren rises at 20 ns, as the posts read it, and the clock is high for half of each period
.param lead=20n high=10n
.include benches/sequencer_outputs.spice
.include benches/strobes.spice
.include benches/wordlines.spice
.include benches/wordlines_late.spice
.include benches/column.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg
vvsel vsel 0 0
vpulse pulse 0 0

* FUSES
* 1 kohm, 300 ohm after it, 1 kohm after 300 ohm, an open fuse, 300 ohm after it
.param rfuse0=1k rfuse1=300 rfuse2=1k rfuse3=1e9 rfuse4=300
.param rfuse5=300 rfuse6=300 rfuse7=300 rfuse8=300 rfuse9=300 rfuse10=300
.param rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* ROW DRIVERS
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
xdriver3 wl3 mode rd g3 vwl vdd 0 row_driver
xdriver4 wl4 mode rd g4 vwl vdd 0 row_driver
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 0
vg9 g9 0 0
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0

* SENSE CORE
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xswitch bl bf ren 0 column_switch
xload doutb dout vdd 0 sg13g2_buf_1

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4)
tran 0.5n 141n
wrdata core.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(dout)
.endc
.end
