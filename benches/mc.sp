otter-fuse mismatch bench: three reads, then a DC sweep of a test fuse through the trip; two reads under 0.85 V or with reads=2

.include cells/sense_core.spice
.include benches/header_read.spice

* Trapezoidal steps, damped a little (xmu 0.45 in place of 0.5), take about 80% of the time of
* gear; plain trapezoidal steps stopped one sample in 800 with a timestep too small. Each
* operating point goes straight to gmin stepping (noopiter): the direct Newton try failed in
* every sample tried and cost a tenth of the run.
.option method=trap xmu=0.45 noopiter

* SENSE CORE
* Each device draws its mismatch in the order of the deck, so the core comes first and keeps its
* draws whatever the bench around it holds.
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xswitch bl bf ren 0 column_switch
xload doutb dout vdd 0 sg13g2_buf_1
.csparam mc_vdd = {vdd}
.csparam mc_reads = {reads}
.csparam mc_skew = {strobe_skew}

* ren rises at 5 ns: the operating point already holds the core off with ren low, and the 15 ns
* more that the core and threshold benches hold before it were a tenth of a sample's CPU time.
* The clock's high time is 9 ns (45% duty), the least that the ports allow, so each strobe comes
* 9 ns after its row edge, where the read has the least time. benches/mc_post.py reads the same
* lead and high time, and the strobes' skew from mc_frame.txt. reads=2 stops each run after the
* first two reads, as a run under 0.85 V does.
.param lead=5n high=9n ibias=10u reads=3
.include benches/sequencer_outputs.spice
.include benches/strobes.spice
.include benches/wordlines.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg
vvsel vsel 0 0

* ROW DRIVERS
* Rows 0 to 2 are read through their drivers, whose edges slow with the supply at 0.8 V. Row 5
* is read only in the DC sweep, where a driver holds its gate at vwl, so a source through the
* 300 ohm of a driver's output PMOS stands in.
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
* Row 2 is read only in a run of three reads. A run with reads=2 never raises it, so its driver
* is left out and its gate is held at vss, as an idle driver holds it and as the idle rows are.
* The runs under 0.85 V keep it, and so the mismatch draws of every device after it: without it
* one of their 400 samples stopped on a slow decision (doc/failures.rst).
.if (reads > 2)
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
.else
vrow2 g2 0 0
.endif
vrow5 g5x 0 dc {vdd} pwl(0 0 1u 0)
rrow5 g5x g5 300

* FUSE COLUMN
.param rfuse0=1k rfuse1=300 rfuse2=800 rfuse5=550 ridle=300
xcolumn bf g0 g1 g2 g5 0 column_mc

* Rows 0 to 2 and the test fuse of row 5 as in fuse_column. The twelve other rows are idle, their
* gates at vss as an idle driver holds them, and each loads bf only through its fuse and its
* bit device's junctions, so they are one fuse of ridle/12 on one bit device of twelve times the
* width, fingers, areas and perimeters, with twelve stubs. Against the twelve rows and the
* header's nine outputs apart, every other device drawing the same mismatch, one sample at each
* of the four conditions gave the same bits, offset and trip to six digits.
.subckt column_mc bf g0 g1 g2 g5 vss
rf0 bf f0 {rfuse0}
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf1 bf f1 {rfuse1}
xmb1 f1 g1 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf2 bf f2 {rfuse2}
xmb2 f2 g2 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf5 bf f5 {rfuse5}
xmb5 f5 g5 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rfidle bf fidle {ridle/12}
xmbidle fidle vss vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 as=501.6p ad=456p ps=2740.8u pd=2491.2u
cbf bf vss 40f
cf0 f0 vss 3f
cf1 f1 vss 3f
cf2 f2 vss 3f
cf5 f5 vss 3f
cfidle fidle vss 36f
.ends column_mc

.include benches/column_read.spice

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(g0) v(g1) v(g2) v(xcore.x) v(vg) v(bf) v(xcolumn.f5)
* Each run stops at the edges that end its last read, which are the last sample of
* benches/mc_post.py. Under 0.85 V (low_supply_reads) and with reads=2 (reads_after_open) the
* rows read rows 0 and 1 alone, so the run stops after them and sweeps no fuse.
* Steps are held to 0.6 ns. A step of 0.9 to 1 ns offered across a slow decision failed Newton
* in samples that the decision step alone did not hold (doc/failures.rst).
let reads = 3
if $&mc_vdd lt 0.85 | $&mc_reads lt 3
  let reads = 2
end
echo "reads $&reads skew $&mc_skew" > mc_frame.txt
if reads lt 3
  tran 1n 65n 0 0.6n
else
  tran 1n 85n 0 0.6n
end
wrdata mc_tran.txt v(g0) v(g1) v(g2) v(dout) v(xcore.x) v(vg) v(bf)
if reads ge 3
  dc r.xcolumn.rf5 400 800 20
  wrdata mc_sweep.txt v(xcore.x) v(vg) v(bf) v(xcolumn.f5)
end
.endc
.end
