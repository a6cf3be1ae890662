* otter-fuse program and reset benches: the fuse values and the record of their IP, otter_fuse_rows, for
* their control blocks
set wr_singlescale
set wr_vecnames
print @r.xip.xcolumn.rf0[resistance] @r.xip.xcolumn.rf1[resistance] @r.xip.xcolumn.rf2[resistance]
+ @r.xip.xcolumn.rf3[resistance] @r.xip.xcolumn.rf4[resistance] @r.xip.xcolumn.rf5[resistance]
+ @r.xip.xcolumn.rf6[resistance] @r.xip.xcolumn.rf7[resistance] @r.xip.xcolumn.rf8[resistance]
+ @r.xip.xcolumn.rf9[resistance] @r.xip.xcolumn.rf10[resistance] @r.xip.xcolumn.rf11[resistance]
+ @r.xip.xcolumn.rf12[resistance] @r.xip.xcolumn.rf13[resistance] @r.xip.xcolumn.rf14[resistance]
+ @r.xip.xcolumn.rf15[resistance] > program_fuses.txt

* RECORD
* The nodes of every device that can see vprog, for the overstress figures. The list is the one
* that python3 -m otter_fuse.overstress prints for the instance line of benches/program.sp, and a
* test holds the two equal.
save v(charge) v(xip.dout) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(done) v(xip.bf) v(xip.ren) v(xip.bl) v(xip.xcolumn.f0)
+ v(xip.g0) v(xip.xcolumn.f1) v(xip.g1) v(xip.xcolumn.f2) v(xip.g2) v(xip.xcolumn.f3) v(xip.g4)
+ v(xip.xcolumn.f4) v(xip.xcolumn.f5) v(xip.xcolumn.f6) v(xip.xcolumn.f7) v(xip.xcolumn.f8)
+ v(xip.xcolumn.f9) v(xip.xcolumn.f10) v(xip.xcolumn.f11) v(xip.xcolumn.f12) v(xip.xcolumn.f13)
+ v(xip.xcolumn.f14) v(xip.xcolumn.f15) v(xip.xdriver0.wlb) v(xip.wl0) v(vdd) v(xip.xdriver0.wld)
+ v(xip.xdriver0.p) v(xip.xdriver0.q) v(xip.vwl) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd)
+ v(xip.xdriver0.ng) v(xip.xdriver1.wlb) v(xip.wl1) v(xip.xdriver1.wld) v(xip.xdriver1.p)
+ v(xip.xdriver1.q) v(xip.xdriver1.pa) v(xip.xdriver1.ng) v(xip.xdriver2.wlb) v(xip.wl2)
+ v(xip.xdriver2.wld) v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa) v(xip.xdriver2.ng)
+ v(xip.xdriver4.wlb) v(xip.wl4) v(xip.xdriver4.wld) v(xip.xdriver4.p) v(xip.xdriver4.q)
+ v(xip.xdriver4.pa) v(xip.xdriver4.ng) v(xip.xsupply.vselb) v(xip.vsel) v(xip.xsupply.vprog_on)
+ v(xip.xsupply.rdp) v(xip.xsupply.sdg) v(xip.xsupply.vdd_on) v(xip.xsupply.nw) v(xip.xsupply.gp)
+ v(vprog) v(xip.xsupply.idle) v(xip.xsupply.pullp) v(xip.xsupply.pull)
+ v(xip.xheader.xreference.ref) v(ibias) v(xip.xheader.xreference.rg) v(xip.xheader.xreference.rs1)
+ v(xip.xheader.xreference.rs2) v(xip.xheader.xreference.rs3) v(xip.xheader.xreference.rs4)
+ v(xip.xheader.xreference.rs5) v(xip.xheader.xreference.rs6) v(xip.xheader.xreference.rs7)
+ v(xip.xheader.xreference.pa) v(xip.xheader.xreference.cs1) v(xip.xheader.xreference.cs2)
+ v(xip.xheader.xreference.cs3) v(xip.xheader.xreference.cs4) v(xip.xheader.xreference.cs5)
+ v(xip.xheader.xreference.cs6) v(xip.xheader.xreference.cs7) v(xip.xheader.xreference.rp)
+ v(xip.xheader.hold) v(xip.xheader.xreference.vselb) v(xip.xheader.xreference.vp)
+ v(xip.xheader.xreference.nb) v(xip.xheader.xreference.n2) v(xip.xheader.xreference.ncs)
+ v(xip.pulse) v(xip.xheader.hg) v(xip.xheader.xreference.gc) v(xip.xheader.xreference.nr)
+ v(xip.xheader.xreference.nrs) v(xip.xheader.xreference.po) v(xip.xheader.xreference.pq)
+ v(xip.xheader.xreference.hm) i(vdd)
