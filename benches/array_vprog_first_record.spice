* Written by python3 -m benches.array_records, with the nodes of every device that can see vprog
save v(xip.xcolumn0.l0) v(xip.xcolumn0.l1) v(xip.xcolumn1.l0) v(xip.xcolumn1.l1) v(xip.xcolumn2.l0)
+ v(xip.xcolumn2.l1) v(xip.xcolumn3.l0) v(xip.xcolumn3.l1) v(xip.xcolumn4.l0) v(xip.xcolumn4.l1)
+ v(xip.xcolumn5.l0) v(xip.xcolumn5.l1) v(xip.xcolumn6.l0) v(xip.xcolumn6.l1) v(xip.xcolumn7.l0)
+ v(xip.xcolumn7.l1) v(xip.xcolumn8.l0) v(xip.xcolumn8.l1) v(xip.xcolumn9.l0) v(xip.xcolumn9.l1)
+ v(xip.xcolumn10.l0) v(xip.xcolumn10.l1) v(xip.xcolumn11.l0) v(xip.xcolumn11.l1)
+ v(xip.xcolumn12.l0) v(xip.xcolumn12.l1) v(xip.xcolumn13.l0) v(xip.xcolumn13.l1)
+ v(xip.xcolumn14.l0) v(xip.xcolumn14.l1) v(xip.xcolumn15.l0) v(xip.xcolumn15.l1)
+ v(xip.xcolumn0.lidle) v(xip.xcolumn1.lidle) v(xip.xcolumn2.lidle) v(xip.xcolumn3.lidle)
+ v(xip.xcolumn4.lidle) v(xip.xcolumn5.lidle) v(xip.xcolumn6.lidle) v(xip.xcolumn7.lidle)
+ v(xip.xcolumn8.lidle) v(xip.xcolumn9.lidle) v(xip.xcolumn10.lidle) v(xip.xcolumn11.lidle)
+ v(xip.xcolumn12.lidle) v(xip.xcolumn13.lidle) v(xip.xcolumn14.lidle) v(xip.xcolumn15.lidle)
+ v(xip.bf0) v(xip.xselect0.cs) v(xip.bl) v(xip.bf1) v(xip.xselect1.cs) v(xip.bf2)
+ v(xip.xselect2.cs) v(xip.bf3) v(xip.xselect3.cs) v(xip.bf4) v(xip.xselect4.cs) v(xip.bf5)
+ v(xip.xselect5.cs) v(xip.bf6) v(xip.xselect6.cs) v(xip.bf7) v(xip.xselect7.cs) v(xip.bf8)
+ v(xip.xselect8.cs) v(xip.bf9) v(xip.xselect9.cs) v(xip.bf10) v(xip.xselect10.cs) v(xip.bf11)
+ v(xip.xselect11.cs) v(xip.bf12) v(xip.xselect12.cs) v(xip.bf13) v(xip.xselect13.cs) v(xip.bf14)
+ v(xip.xselect14.cs) v(xip.bf15) v(xip.xselect15.cs) v(xip.xcolumn0.f0) v(xip.g0) v(xip.vssc0)
+ v(xip.xcolumn0.f1) v(xip.g1) v(xip.xcolumn0.fidle) v(xip.g2) v(xip.xcolumn1.f0) v(xip.vssc1)
+ v(xip.xcolumn1.f1) v(xip.xcolumn1.fidle) v(xip.xcolumn2.f0) v(xip.vssc2) v(xip.xcolumn2.f1)
+ v(xip.xcolumn2.fidle) v(xip.xcolumn3.f0) v(xip.vssc3) v(xip.xcolumn3.f1) v(xip.xcolumn3.fidle)
+ v(xip.xcolumn4.f0) v(xip.vssc4) v(xip.xcolumn4.f1) v(xip.xcolumn4.fidle) v(xip.xcolumn5.f0)
+ v(xip.vssc5) v(xip.xcolumn5.f1) v(xip.xcolumn5.fidle) v(xip.xcolumn6.f0) v(xip.vssc6)
+ v(xip.xcolumn6.f1) v(xip.xcolumn6.fidle) v(xip.xcolumn7.f0) v(xip.vssc7) v(xip.xcolumn7.f1)
+ v(xip.xcolumn7.fidle) v(xip.xcolumn8.f0) v(xip.vssc8) v(xip.xcolumn8.f1) v(xip.xcolumn8.fidle)
+ v(xip.xcolumn9.f0) v(xip.vssc9) v(xip.xcolumn9.f1) v(xip.xcolumn9.fidle) v(xip.xcolumn10.f0)
+ v(xip.vssc10) v(xip.xcolumn10.f1) v(xip.xcolumn10.fidle) v(xip.xcolumn11.f0) v(xip.vssc11)
+ v(xip.xcolumn11.f1) v(xip.xcolumn11.fidle) v(xip.xcolumn12.f0) v(xip.vssc12) v(xip.xcolumn12.f1)
+ v(xip.xcolumn12.fidle) v(xip.xcolumn13.f0) v(xip.vssc13) v(xip.xcolumn13.f1)
+ v(xip.xcolumn13.fidle) v(xip.xcolumn14.f0) v(xip.vssc14) v(xip.xcolumn14.f1)
+ v(xip.xcolumn14.fidle) v(xip.xcolumn15.f0) v(xip.vssc15) v(xip.xcolumn15.f1)
+ v(xip.xcolumn15.fidle) v(xip.xdriver0.wlb) v(xip.wl0) v(vdd) v(xip.xdriver0.wld) v(xip.xdriver0.p)
+ v(xip.xdriver0.q) v(xip.vwl) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd) v(xip.xdriver0.ng)
+ v(xip.xdriver1.wlb) v(xip.wl1) v(xip.xdriver1.wld) v(xip.xdriver1.p) v(xip.xdriver1.q)
+ v(xip.xdriver1.pa) v(xip.xdriver1.ng) v(xip.xdriver2.wlb) v(xip.wl2) v(xip.xdriver2.wld)
+ v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa) v(xip.xdriver2.ng) v(xip.xsupply.vselb)
+ v(xip.vsel) v(xip.xsupply.vprog_on) v(xip.xsupply.rdp) v(xip.xsupply.sdg) v(xip.xsupply.vdd_on)
+ v(xip.xsupply.nw) v(xip.xsupply.gp) v(vprog) v(xip.xsupply.idle) v(xip.xsupply.pullp)
+ v(xip.xsupply.pull) v(xip.xheader.ref) v(ibias) v(xip.xheader.rg) v(xip.xheader.rs1)
+ v(xip.xheader.rs2) v(xip.xheader.rs3) v(xip.xheader.rs4) v(xip.xheader.rs5) v(xip.xheader.rs6)
+ v(xip.xheader.rs7) v(xip.xheader.pa) v(xip.xheader.cs1) v(xip.xheader.cs2) v(xip.xheader.cs3)
+ v(xip.xheader.cs4) v(xip.xheader.cs5) v(xip.xheader.cs6) v(xip.xheader.cs7) v(xip.xheader.rp)
+ v(xip.hold) v(xip.xheader.vselb) v(xip.xheader.vp) v(xip.xheader.nb) v(xip.xheader.n2)
+ v(xip.xheader.ncs) v(xip.pulse) v(xip.hg) v(xip.xheader.gc) v(xip.xheader.nr) v(xip.xheader.nrs)
+ v(xip.vbank) v(xip.xheader.po) v(xip.xheader.pq) v(xip.ren) v(xip.xheader.hm) v(xip.out0)
+ v(xip.xprogram0.hgc) v(xip.src0) v(xip.hold_idle) v(xip.pcol0) v(xip.xprogram0.hm) v(xip.pq_idle)
+ v(xip.po_idle) v(xip.out1) v(xip.xprogram1.hgc) v(xip.src1) v(xip.out2) v(xip.xprogram2.hgc)
+ v(xip.src2) v(xip.out3) v(xip.xprogram3.hgc) v(xip.src3) v(xip.out4) v(xip.xprogram4.hgc)
+ v(xip.src4) v(xip.out5) v(xip.xprogram5.hgc) v(xip.src5) v(xip.out6) v(xip.xprogram6.hgc)
+ v(xip.src6) v(xip.out7) v(xip.xprogram7.hgc) v(xip.src7) v(xip.out8) v(xip.xprogram8.hgc)
+ v(xip.src8) v(xip.out9) v(xip.xprogram9.hgc) v(xip.src9) v(xip.out10) v(xip.xprogram10.hgc)
+ v(xip.src10) v(xip.out11) v(xip.xprogram11.hgc) v(xip.src11) v(xip.out12) v(xip.xprogram12.hgc)
+ v(xip.src12) v(xip.out13) v(xip.xprogram13.hgc) v(xip.src13) v(xip.out14) v(xip.xprogram14.hgc)
+ v(xip.src14) v(xip.out15) v(xip.xprogram15.hgc) v(xip.src15) v(xip.xprogram15.pq)
+ v(xip.xprogram15.po) v(xip.pcol15) v(xip.xprogram15.hold) v(xip.xprogram15.hm)
