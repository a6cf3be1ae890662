otter-fuse mismatch bench: three reads, then a DC sweep of a test fuse through the trip; two reads under 0.85 V

.include cells/sense_core.spice
.include benches/strobes.spice
.include benches/wordlines.spice
.include benches/column_read.spice

* Trapezoidal steps, damped a little (xmu 0.45 in place of 0.5), take about 80% of the time of
* gear; plain trapezoidal steps stopped one sample in 800 with a timestep too small. Each
* operating point goes straight to gmin stepping (noopiter): the direct Newton try failed in
* every sample tried and cost a tenth of the run.
.option method=trap xmu=0.45 noopiter

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg
vvsel vsel 0 0

* FUSES
* rows 0 to 2 are read in the transient, row 5 is the test fuse of the sweep
.param rfuse0=1k rfuse1=300 rfuse2=800 rfuse3=300 rfuse4=300 rfuse5=550
.param rfuse6=300 rfuse7=300 rfuse8=300 rfuse9=300
.param rfuse10=300 rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* ROW DRIVERS
* Rows 0 to 2 are read through their drivers, whose edges slow with the supply at 0.8 V. Row 5
* is read only in the DC sweep, where a driver holds its gate at vwl, so a source through the
* 300 ohm of a driver's output PMOS stands in.
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
vrow5 g5x 0 dc {vdd} pwl(0 0 1u 0)
rrow5 g5x g5 300
vg3 g3 0 0
vg4 g4 0 0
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
.csparam mc_vdd = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(g0) v(g1) v(g2) v(xcore.x) v(vg) v(bf) v(xcolumn.f5)
* Under 0.85 V the only row is low_supply_reads, which reads the 1 kohm and 300 ohm rows, so the
* run stops after them and sweeps no fuse; benches/mc_post.py takes the same bound.
if $&mc_vdd lt 0.85
  tran 1n 81n
else
  tran 1n 101n
end
wrdata mc_tran.txt v(g0) v(g1) v(g2) v(dout) v(xcore.x) v(vg)
if $&mc_vdd ge 0.85
  dc r.xcolumn.rf5 400 800 20
  wrdata mc_sweep.txt v(xcore.x) v(vg) v(bf) v(xcolumn.f5)
end
.endc
.end
