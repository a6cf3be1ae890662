otter-fuse supply-order bench: vprog ramps to 3.6 V with VDD at 0, then VDD ramps

.include cells/sense_core.spice
.include benches/program_rows.spice
.include benches/sequencer_cosim.spice

* SUPPLIES
* vprog rises in 500 ns and VDD in 500 ns after it, faster than a board supply, so the edges
* couple more than they would in the field.
vprog vprog 0 pwl(0 0 100n 0 600n 3.6)
vdd vdd 0 pwl(0 0 800n 0 1300n {vdd})
ib 0 ibias dc 10u
rib ibias 0 1meg

* CLOCK, RESET AND MODE
* Every input is held low, as the SoC holds them before its own supply is up; the sequencer's
* view takes clk as a digital node, held at 0 by a pulldown.
aclock clk clock_held
.model clock_held d_pulldown
vrst rst_n 0 0
vprogn prog 0 0
vaddr addr 0 0

* FUSES
.param rfuse0=300 rfuse1=1k rfuse2=300 rfuse3=1k
.param rfuse4=300 rfuse5=300 rfuse6=1k rfuse7=300
.param rfuse8=300 rfuse9=1k rfuse10=300 rfuse11=300
.param rfuse12=1k rfuse13=300 rfuse14=300 rfuse15=1k

* IP
* No row rises in this run, so rows 3 to 15 share one driver (benches/program_rows.spice), and the
* view leaves out the wordline buffers from row 5 up, which load nothing.
xip vdd 0 vprog clk rst_n prog addr addr addr addr ibias
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_rows
.param seq_rows=5

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
print @r.xip.xcolumn.rf0[resistance] @r.xip.xcolumn.rf1[resistance] @r.xip.xcolumn.rf2[resistance]
+ @r.xip.xcolumn.rf3[resistance] @r.xip.xcolumn.rf4[resistance] @r.xip.xcolumn.rf5[resistance]
+ @r.xip.xcolumn.rf6[resistance] @r.xip.xcolumn.rf7[resistance] @r.xip.xcolumn.rf8[resistance]
+ @r.xip.xcolumn.rf9[resistance] @r.xip.xcolumn.rf10[resistance] @r.xip.xcolumn.rf11[resistance]
+ @r.xip.xcolumn.rf12[resistance] @r.xip.xcolumn.rf13[resistance] @r.xip.xcolumn.rf14[resistance]
+ @r.xip.xcolumn.rf15[resistance] > vprog_first_fuses.txt

* RECORD
* the nodes of every device that can see vprog, as in the program bench
save v(xip.bf) v(xip.ren) v(xip.bl) v(xip.xcolumn.f0) v(xip.g0) v(xip.xcolumn.f1) v(xip.g1)
+ v(xip.xcolumn.f2) v(xip.g2) v(xip.xcolumn.f3) v(xip.g4) v(xip.xcolumn.f4) v(xip.xcolumn.f5)
+ v(xip.xcolumn.f6) v(xip.xcolumn.f7) v(xip.xcolumn.f8) v(xip.xcolumn.f9) v(xip.xcolumn.f10)
+ v(xip.xcolumn.f11) v(xip.xcolumn.f12) v(xip.xcolumn.f13) v(xip.xcolumn.f14) v(xip.xcolumn.f15)
+ v(xip.xdriver0.wlb) v(xip.wl0) v(vdd) v(xip.xdriver0.wld) v(xip.xdriver0.p) v(xip.xdriver0.q)
+ v(xip.vwl) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd) v(xip.xdriver0.ng) v(xip.xdriver1.wlb)
+ v(xip.wl1) v(xip.xdriver1.wld) v(xip.xdriver1.p) v(xip.xdriver1.q) v(xip.xdriver1.pa)
+ v(xip.xdriver1.ng) v(xip.xdriver2.wlb) v(xip.wl2) v(xip.xdriver2.wld) v(xip.xdriver2.p)
+ v(xip.xdriver2.q) v(xip.xdriver2.pa) v(xip.xdriver2.ng) v(xip.xdriver4.wlb) v(xip.wl4)
+ v(xip.xdriver4.wld) v(xip.xdriver4.p) v(xip.xdriver4.q) v(xip.xdriver4.pa) v(xip.xdriver4.ng)
+ v(xip.xsupply.vselb) v(xip.vsel) v(xip.xsupply.vprog_on) v(xip.xsupply.rdp) v(xip.xsupply.sdg)
+ v(xip.xsupply.vdd_on) v(xip.xsupply.nw) v(xip.xsupply.gp) v(vprog) v(xip.xsupply.idle)
+ v(xip.xsupply.pullp) v(xip.xsupply.pull) v(xip.xheader.xreference.ref) v(ibias)
+ v(xip.xheader.xreference.rg) v(xip.xheader.xreference.rs1) v(xip.xheader.xreference.rs2)
+ v(xip.xheader.xreference.rs3) v(xip.xheader.xreference.rs4) v(xip.xheader.xreference.rs5)
+ v(xip.xheader.xreference.rs6) v(xip.xheader.xreference.rs7) v(xip.xheader.xreference.pa)
+ v(xip.xheader.xreference.cs1) v(xip.xheader.xreference.cs2) v(xip.xheader.xreference.cs3)
+ v(xip.xheader.xreference.cs4) v(xip.xheader.xreference.cs5) v(xip.xheader.xreference.cs6)
+ v(xip.xheader.xreference.cs7) v(xip.xheader.xreference.rp) v(xip.xheader.hold)
+ v(xip.xheader.xreference.vselb) v(xip.xheader.xreference.vp) v(xip.xheader.xreference.nb)
+ v(xip.xheader.xreference.n2) v(xip.xheader.xreference.ncs) v(xip.pulse) v(xip.xheader.hg)
+ v(xip.xheader.xreference.gc) v(xip.xheader.xreference.nr) v(xip.xheader.xreference.nrs)
+ v(xip.xheader.xreference.po) v(xip.xheader.xreference.pq) v(xip.xheader.xreference.hm)
* Steps of up to 5 ns, as in the array's bench, since only the two ramps move: against a run
* held to 0.2 ns steps, at tt and slow, the largest fuse current came out within 0.1% and each
* overstress within 0.2 mV.
tran 5n 1600n
wrdata vprog_first.txt v(xip.bf) v(xip.ren) v(xip.bl) v(xip.xcolumn.f0) v(xip.g0) v(xip.xcolumn.f1)
+ v(xip.g1) v(xip.xcolumn.f2) v(xip.g2) v(xip.xcolumn.f3) v(xip.g4) v(xip.xcolumn.f4)
+ v(xip.xcolumn.f5) v(xip.xcolumn.f6) v(xip.xcolumn.f7) v(xip.xcolumn.f8) v(xip.xcolumn.f9)
+ v(xip.xcolumn.f10) v(xip.xcolumn.f11) v(xip.xcolumn.f12) v(xip.xcolumn.f13) v(xip.xcolumn.f14)
+ v(xip.xcolumn.f15) v(xip.xdriver0.wlb) v(xip.wl0) v(vdd) v(xip.xdriver0.wld) v(xip.xdriver0.p)
+ v(xip.xdriver0.q) v(xip.vwl) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd) v(xip.xdriver0.ng)
+ v(xip.xdriver1.wlb) v(xip.wl1) v(xip.xdriver1.wld) v(xip.xdriver1.p) v(xip.xdriver1.q)
+ v(xip.xdriver1.pa) v(xip.xdriver1.ng) v(xip.xdriver2.wlb) v(xip.wl2) v(xip.xdriver2.wld)
+ v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa) v(xip.xdriver2.ng) v(xip.xdriver4.wlb)
+ v(xip.wl4) v(xip.xdriver4.wld) v(xip.xdriver4.p) v(xip.xdriver4.q) v(xip.xdriver4.pa)
+ v(xip.xdriver4.ng) v(xip.xsupply.vselb) v(xip.vsel) v(xip.xsupply.vprog_on) v(xip.xsupply.rdp)
+ v(xip.xsupply.sdg) v(xip.xsupply.vdd_on) v(xip.xsupply.nw) v(xip.xsupply.gp) v(vprog)
+ v(xip.xsupply.idle) v(xip.xsupply.pullp) v(xip.xsupply.pull) v(xip.xheader.xreference.ref)
+ v(ibias) v(xip.xheader.xreference.rg) v(xip.xheader.xreference.rs1) v(xip.xheader.xreference.rs2)
+ v(xip.xheader.xreference.rs3) v(xip.xheader.xreference.rs4) v(xip.xheader.xreference.rs5)
+ v(xip.xheader.xreference.rs6) v(xip.xheader.xreference.rs7) v(xip.xheader.xreference.pa)
+ v(xip.xheader.xreference.cs1) v(xip.xheader.xreference.cs2) v(xip.xheader.xreference.cs3)
+ v(xip.xheader.xreference.cs4) v(xip.xheader.xreference.cs5) v(xip.xheader.xreference.cs6)
+ v(xip.xheader.xreference.cs7) v(xip.xheader.xreference.rp) v(xip.xheader.hold)
+ v(xip.xheader.xreference.vselb) v(xip.xheader.xreference.vp) v(xip.xheader.xreference.nb)
+ v(xip.xheader.xreference.n2) v(xip.xheader.xreference.ncs) v(xip.pulse) v(xip.xheader.hg)
+ v(xip.xheader.xreference.gc) v(xip.xheader.xreference.nr) v(xip.xheader.xreference.nrs)
+ v(xip.xheader.xreference.po) v(xip.xheader.xreference.pq) v(xip.xheader.xreference.hm)
.endc
.end
