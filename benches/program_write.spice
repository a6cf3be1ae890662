* otter-fuse program runs: the record written after the run
wrdata program.txt v(charge) v(xip.dout) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(done) v(xip.bf) v(xip.ren) v(xip.bl)
+ v(xip.xcolumn.f0) v(xip.g0) v(xip.xcolumn.f1) v(xip.g1) v(xip.xcolumn.f2) v(xip.g2)
+ v(xip.xcolumn.f3) v(xip.g3) v(xip.xcolumn.f4) v(xip.g4) v(xip.xcolumn.f5) v(xip.g5)
+ v(xip.xcolumn.f6) v(xip.g6) v(xip.xcolumn.f7) v(xip.g7) v(xip.xcolumn.f8) v(xip.g8)
+ v(xip.xcolumn.f9) v(xip.g9) v(xip.xcolumn.f10) v(xip.g10) v(xip.xcolumn.f11) v(xip.g11)
+ v(xip.xcolumn.f12) v(xip.g12) v(xip.xcolumn.f13) v(xip.g13) v(xip.xcolumn.f14) v(xip.g14)
+ v(xip.xcolumn.f15) v(xip.g15) v(xip.xdriver0.wlb) v(xip.wl0) v(vdd) v(xip.xdriver0.wld)
+ v(xip.xdriver0.p) v(xip.xdriver0.q) v(xip.vwl) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd)
+ v(xip.xdriver0.ng) v(xip.xdriver1.wlb) v(xip.wl1) v(xip.xdriver1.wld) v(xip.xdriver1.p)
+ v(xip.xdriver1.q) v(xip.xdriver1.pa) v(xip.xdriver1.ng) v(xip.xdriver2.wlb) v(xip.wl2)
+ v(xip.xdriver2.wld) v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa) v(xip.xdriver2.ng)
+ v(xip.xdriver3.wlb) v(xip.wl3) v(xip.xdriver3.wld) v(xip.xdriver3.p) v(xip.xdriver3.q)
+ v(xip.xdriver3.pa) v(xip.xdriver3.ng) v(xip.xdriver4.wlb) v(xip.wl4) v(xip.xdriver4.wld)
+ v(xip.xdriver4.p) v(xip.xdriver4.q) v(xip.xdriver4.pa) v(xip.xdriver4.ng) v(xip.xdriver5.wlb)
+ v(xip.wl5) v(xip.xdriver5.wld) v(xip.xdriver5.p) v(xip.xdriver5.q) v(xip.xdriver5.pa)
+ v(xip.xdriver5.ng) v(xip.xdriver6.wlb) v(xip.wl6) v(xip.xdriver6.wld) v(xip.xdriver6.p)
+ v(xip.xdriver6.q) v(xip.xdriver6.pa) v(xip.xdriver6.ng) v(xip.xdriver7.wlb) v(xip.wl7)
+ v(xip.xdriver7.wld) v(xip.xdriver7.p) v(xip.xdriver7.q) v(xip.xdriver7.pa) v(xip.xdriver7.ng)
+ v(xip.xdriver8.wlb) v(xip.wl8) v(xip.xdriver8.wld) v(xip.xdriver8.p) v(xip.xdriver8.q)
+ v(xip.xdriver8.pa) v(xip.xdriver8.ng) v(xip.xdriver9.wlb) v(xip.wl9) v(xip.xdriver9.wld)
+ v(xip.xdriver9.p) v(xip.xdriver9.q) v(xip.xdriver9.pa) v(xip.xdriver9.ng) v(xip.xdriver10.wlb)
+ v(xip.wl10) v(xip.xdriver10.wld) v(xip.xdriver10.p) v(xip.xdriver10.q) v(xip.xdriver10.pa)
+ v(xip.xdriver10.ng) v(xip.xdriver11.wlb) v(xip.wl11) v(xip.xdriver11.wld) v(xip.xdriver11.p)
+ v(xip.xdriver11.q) v(xip.xdriver11.pa) v(xip.xdriver11.ng) v(xip.xdriver12.wlb) v(xip.wl12)
+ v(xip.xdriver12.wld) v(xip.xdriver12.p) v(xip.xdriver12.q) v(xip.xdriver12.pa) v(xip.xdriver12.ng)
+ v(xip.xdriver13.wlb) v(xip.wl13) v(xip.xdriver13.wld) v(xip.xdriver13.p) v(xip.xdriver13.q)
+ v(xip.xdriver13.pa) v(xip.xdriver13.ng) v(xip.xdriver14.wlb) v(xip.wl14) v(xip.xdriver14.wld)
+ v(xip.xdriver14.p) v(xip.xdriver14.q) v(xip.xdriver14.pa) v(xip.xdriver14.ng) v(xip.xdriver15.wlb)
+ v(xip.wl15) v(xip.xdriver15.wld) v(xip.xdriver15.p) v(xip.xdriver15.q) v(xip.xdriver15.pa)
+ v(xip.xdriver15.ng) v(xip.vsel) v(xip.xsupply.sdg) v(xip.xsupply.nw) v(xip.xsupply.gp) v(vprog)
+ v(xip.xsupply.vdd_on) v(xip.xsupply.idle) v(xip.xsupply.pull) v(xip.xsupply.pullp)
+ v(xip.xsupply.vselb) v(xip.xsupply.rdp) v(xip.xsupply.vprog_on) v(xip.xheader.xreference.n2)
+ v(ibias) v(xip.pulse) v(xip.xheader.hg) v(xip.xheader.xreference.gc) v(xip.xheader.xreference.nr)
+ v(xip.xheader.xreference.nrs) v(xip.xheader.xreference.po) v(xip.xheader.xreference.pq)
+ v(xip.xheader.hold) v(xip.xheader.xreference.hm) v(xip.xheader.xreference.ref)
+ v(xip.xheader.xreference.rg) v(xip.xheader.xreference.rs1) v(xip.xheader.xreference.rs2)
+ v(xip.xheader.xreference.rs3) v(xip.xheader.xreference.rs4) v(xip.xheader.xreference.rs5)
+ v(xip.xheader.xreference.rs6) v(xip.xheader.xreference.rs7) v(xip.xheader.xreference.pa)
+ v(xip.xheader.xreference.cs1) v(xip.xheader.xreference.cs2) v(xip.xheader.xreference.cs3)
+ v(xip.xheader.xreference.cs4) v(xip.xheader.xreference.cs5) v(xip.xheader.xreference.cs6)
+ v(xip.xheader.xreference.cs7) v(xip.xheader.xreference.rp) v(xip.xheader.xreference.vselb)
+ v(xip.xheader.xreference.vp) v(xip.xheader.xreference.nb) v(xip.xheader.xreference.ncs) i(vdd)
