* Written by python3 -m benches.array_records, with the nodes of every device that can see vprog
set wr_singlescale
set wr_vecnames
print @r.xip.xcolumn0.rf0[resistance] @r.xip.xcolumn0.rf1[resistance]
+ @r.xip.xcolumn1.rf0[resistance] @r.xip.xcolumn1.rf1[resistance] @r.xip.xcolumn2.rf0[resistance]
+ @r.xip.xcolumn2.rf1[resistance] @r.xip.xcolumn3.rf0[resistance] @r.xip.xcolumn3.rf1[resistance]
+ @r.xip.xcolumn4.rf0[resistance] @r.xip.xcolumn4.rf1[resistance] @r.xip.xcolumn5.rf0[resistance]
+ @r.xip.xcolumn5.rf1[resistance] @r.xip.xcolumn6.rf0[resistance] @r.xip.xcolumn6.rf1[resistance]
+ @r.xip.xcolumn7.rf0[resistance] @r.xip.xcolumn7.rf1[resistance] @r.xip.xcolumn8.rf0[resistance]
+ @r.xip.xcolumn8.rf1[resistance] @r.xip.xcolumn9.rf0[resistance] @r.xip.xcolumn9.rf1[resistance]
+ @r.xip.xcolumn10.rf0[resistance] @r.xip.xcolumn10.rf1[resistance] @r.xip.xcolumn11.rf0[resistance]
+ @r.xip.xcolumn11.rf1[resistance] @r.xip.xcolumn12.rf0[resistance] @r.xip.xcolumn12.rf1[resistance]
+ @r.xip.xcolumn13.rf0[resistance] @r.xip.xcolumn13.rf1[resistance] @r.xip.xcolumn14.rf0[resistance]
+ @r.xip.xcolumn14.rf1[resistance] @r.xip.xcolumn15.rf0[resistance] @r.xip.xcolumn15.rf1[resistance] > array_program_fuses.txt
save v(charge) v(xip.dout) v(done) v(q0) v(q16) v(q32) v(q48) v(q64) v(q80) v(q96) v(q112) v(q128)
+ v(q144) v(q160) v(q176) v(q192) v(q208) v(q224) v(q240) v(q1) v(q17) v(q33) v(q49) v(q65) v(q81)
+ v(q97) v(q113) v(q129) v(q145) v(q161) v(q177) v(q193) v(q209) v(q225) v(q241) v(xip.pulse)
+ v(xip.vsel) v(xip.vwl) v(xip.wl0) v(xip.wl1) v(xip.wl2) v(xip.xcolumn0.l0) v(xip.xcolumn0.l1)
+ v(xip.xcolumn1.l0) v(xip.xcolumn1.l1) v(xip.xcolumn2.l0) v(xip.xcolumn2.l1) v(xip.xcolumn3.l0)
+ v(xip.xcolumn3.l1) v(xip.xcolumn4.l0) v(xip.xcolumn4.l1) v(xip.xcolumn5.l0) v(xip.xcolumn5.l1)
+ v(xip.xcolumn6.l0) v(xip.xcolumn6.l1) v(xip.xcolumn7.l0) v(xip.xcolumn7.l1) v(xip.xcolumn8.l0)
+ v(xip.xcolumn8.l1) v(xip.xcolumn9.l0) v(xip.xcolumn9.l1) v(xip.xcolumn10.l0) v(xip.xcolumn10.l1)
+ v(xip.xcolumn11.l0) v(xip.xcolumn11.l1) v(xip.xcolumn12.l0) v(xip.xcolumn12.l1)
+ v(xip.xcolumn13.l0) v(xip.xcolumn13.l1) v(xip.xcolumn14.l0) v(xip.xcolumn14.l1)
+ v(xip.xcolumn15.l0) v(xip.xcolumn15.l1) v(xip.bf0) v(xip.xselect0.cs) v(xip.bl) v(xip.bf1)
+ v(xip.xselect1.cs) v(xip.bf2) v(xip.xselect2.cs) v(xip.bf3) v(xip.xselect3.cs) v(xip.bf4)
+ v(xip.xselect4.cs) v(xip.bf5) v(xip.xselect5.cs) v(xip.bf6) v(xip.xselect6.cs) v(xip.bf7)
+ v(xip.xselect7.cs) v(xip.bf8) v(xip.xselect8.cs) v(xip.bf9) v(xip.xselect9.cs) v(xip.bf10)
+ v(xip.xselect10.cs) v(xip.bf11) v(xip.xselect11.cs) v(xip.bf12) v(xip.xselect12.cs) v(xip.bf13)
+ v(xip.xselect13.cs) v(xip.bf14) v(xip.xselect14.cs) v(xip.bf15) v(xip.xselect15.cs)
+ v(xip.xcolumn0.f0) v(xip.g0) v(xip.vssc0) v(xip.xcolumn0.f1) v(xip.g1) v(xip.xcolumn0.fidle)
+ v(xip.g2) v(xip.xcolumn1.f0) v(xip.vssc1) v(xip.xcolumn1.f1) v(xip.xcolumn1.fidle)
+ v(xip.xcolumn2.f0) v(xip.vssc2) v(xip.xcolumn2.f1) v(xip.xcolumn2.fidle) v(xip.xcolumn3.f0)
+ v(xip.vssc3) v(xip.xcolumn3.f1) v(xip.xcolumn3.fidle) v(xip.xcolumn4.f0) v(xip.vssc4)
+ v(xip.xcolumn4.f1) v(xip.xcolumn4.fidle) v(xip.xcolumn5.f0) v(xip.vssc5) v(xip.xcolumn5.f1)
+ v(xip.xcolumn5.fidle) v(xip.xcolumn6.f0) v(xip.vssc6) v(xip.xcolumn6.f1) v(xip.xcolumn6.fidle)
+ v(xip.xcolumn7.f0) v(xip.vssc7) v(xip.xcolumn7.f1) v(xip.xcolumn7.fidle) v(xip.xcolumn8.f0)
+ v(xip.vssc8) v(xip.xcolumn8.f1) v(xip.xcolumn8.fidle) v(xip.xcolumn9.f0) v(xip.vssc9)
+ v(xip.xcolumn9.f1) v(xip.xcolumn9.fidle) v(xip.xcolumn10.f0) v(xip.vssc10) v(xip.xcolumn10.f1)
+ v(xip.xcolumn10.fidle) v(xip.xcolumn11.f0) v(xip.vssc11) v(xip.xcolumn11.f1)
+ v(xip.xcolumn11.fidle) v(xip.xcolumn12.f0) v(xip.vssc12) v(xip.xcolumn12.f1)
+ v(xip.xcolumn12.fidle) v(xip.xcolumn13.f0) v(xip.vssc13) v(xip.xcolumn13.f1)
+ v(xip.xcolumn13.fidle) v(xip.xcolumn14.f0) v(xip.vssc14) v(xip.xcolumn14.f1)
+ v(xip.xcolumn14.fidle) v(xip.xcolumn15.f0) v(xip.vssc15) v(xip.xcolumn15.f1)
+ v(xip.xcolumn15.fidle) v(xip.xdriver0.wlb) v(vdd) v(xip.xdriver0.wld) v(xip.xdriver0.p)
+ v(xip.xdriver0.q) v(xip.xdriver0.pa) v(xip.mode) v(xip.rd) v(xip.xdriver0.ng) v(xip.xdriver1.wlb)
+ v(xip.xdriver1.wld) v(xip.xdriver1.p) v(xip.xdriver1.q) v(xip.xdriver1.pa) v(xip.xdriver1.ng)
+ v(xip.xdriver2.wlb) v(xip.xdriver2.wld) v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa)
+ v(xip.xdriver2.ng) v(xip.xsupply.vselb) v(xip.xsupply.vprog_on) v(xip.xsupply.rdp)
+ v(xip.xsupply.sdg) v(xip.xsupply.vdd_on) v(xip.xsupply.nw) v(xip.xsupply.gp) v(vprog)
+ v(xip.xsupply.idle) v(xip.xsupply.pullp) v(xip.xsupply.pull) v(xip.xheader.ref) v(ibias)
+ v(xip.xheader.rg) v(xip.xheader.rs1) v(xip.xheader.rs2) v(xip.xheader.rs3) v(xip.xheader.rs4)
+ v(xip.xheader.rs5) v(xip.xheader.rs6) v(xip.xheader.rs7) v(xip.xheader.pa) v(xip.xheader.cs1)
+ v(xip.xheader.cs2) v(xip.xheader.cs3) v(xip.xheader.cs4) v(xip.xheader.cs5) v(xip.xheader.cs6)
+ v(xip.xheader.cs7) v(xip.xheader.rp) v(xip.hold) v(xip.xheader.vselb) v(xip.xheader.vp)
+ v(xip.xheader.nb) v(xip.xheader.n2) v(xip.xheader.ncs) v(xip.hg) v(xip.xheader.gc)
+ v(xip.xheader.nr) v(xip.xheader.nrs) v(xip.vbank) v(xip.xheader.po) v(xip.xheader.pq) v(xip.ren)
+ v(xip.xheader.hm) v(xip.out0) v(xip.xprogram0.hgc) v(xip.src0) v(xip.hold_idle) v(xip.pcol0)
+ v(xip.xprogram0.hm) v(xip.pq_idle) v(xip.po_idle) v(xip.out1) v(xip.xprogram1.hgc) v(xip.src1)
+ v(xip.out2) v(xip.xprogram2.hgc) v(xip.src2) v(xip.out3) v(xip.xprogram3.hgc) v(xip.src3)
+ v(xip.out4) v(xip.xprogram4.hgc) v(xip.src4) v(xip.out5) v(xip.xprogram5.hgc) v(xip.src5)
+ v(xip.out6) v(xip.xprogram6.hgc) v(xip.src6) v(xip.out7) v(xip.xprogram7.hgc) v(xip.src7)
+ v(xip.out8) v(xip.xprogram8.hgc) v(xip.src8) v(xip.out9) v(xip.xprogram9.hgc) v(xip.src9)
+ v(xip.out10) v(xip.xprogram10.hgc) v(xip.src10) v(xip.out11) v(xip.xprogram11.hgc) v(xip.src11)
+ v(xip.out12) v(xip.xprogram12.hgc) v(xip.src12) v(xip.out13) v(xip.xprogram13.hgc) v(xip.src13)
+ v(xip.out14) v(xip.xprogram14.hgc) v(xip.src14) v(xip.out15) v(xip.xprogram15.hgc) v(xip.src15)
+ v(xip.xprogram15.pq) v(xip.xprogram15.po) v(xip.pcol15) v(xip.xprogram15.hold)
+ v(xip.xprogram15.hm) v(xip.xselect0.nr) v(xip.col0) v(xip.xselect0.rm) v(xip.xselect0.en)
+ v(xip.xselect0.n) v(xip.xselect0.nm) v(xip.xselect1.nr) v(xip.col1) v(xip.xselect1.rm)
+ v(xip.xselect1.en) v(xip.xselect1.n) v(xip.xselect1.nm) v(xip.xselect2.nr) v(xip.col2)
+ v(xip.xselect2.rm) v(xip.xselect2.en) v(xip.xselect2.n) v(xip.xselect2.nm) v(xip.xselect3.nr)
+ v(xip.col3) v(xip.xselect3.rm) v(xip.xselect3.en) v(xip.xselect3.n) v(xip.xselect3.nm)
+ v(xip.xselect4.nr) v(xip.col4) v(xip.xselect4.rm) v(xip.xselect4.en) v(xip.xselect4.n)
+ v(xip.xselect4.nm) v(xip.xselect5.nr) v(xip.col5) v(xip.xselect5.rm) v(xip.xselect5.en)
+ v(xip.xselect5.n) v(xip.xselect5.nm) v(xip.xselect6.nr) v(xip.col6) v(xip.xselect6.rm)
+ v(xip.xselect6.en) v(xip.xselect6.n) v(xip.xselect6.nm) v(xip.xselect7.nr) v(xip.col7)
+ v(xip.xselect7.rm) v(xip.xselect7.en) v(xip.xselect7.n) v(xip.xselect7.nm) v(xip.xselect8.nr)
+ v(xip.col8) v(xip.xselect8.rm) v(xip.xselect8.en) v(xip.xselect8.n) v(xip.xselect8.nm)
+ v(xip.xselect9.nr) v(xip.col9) v(xip.xselect9.rm) v(xip.xselect9.en) v(xip.xselect9.n)
+ v(xip.xselect9.nm) v(xip.xselect10.nr) v(xip.col10) v(xip.xselect10.rm) v(xip.xselect10.en)
+ v(xip.xselect10.n) v(xip.xselect10.nm) v(xip.xselect11.nr) v(xip.col11) v(xip.xselect11.rm)
+ v(xip.xselect11.en) v(xip.xselect11.n) v(xip.xselect11.nm) v(xip.xselect12.nr) v(xip.col12)
+ v(xip.xselect12.rm) v(xip.xselect12.en) v(xip.xselect12.n) v(xip.xselect12.nm) v(xip.xselect13.nr)
+ v(xip.col13) v(xip.xselect13.rm) v(xip.xselect13.en) v(xip.xselect13.n) v(xip.xselect13.nm)
+ v(xip.xselect14.nr) v(xip.col14) v(xip.xselect14.rm) v(xip.xselect14.en) v(xip.xselect14.n)
+ v(xip.xselect14.nm) v(xip.xselect15.nr) v(xip.col15) v(xip.xselect15.rm) v(xip.xselect15.en)
+ v(xip.xselect15.n) v(xip.xselect15.nm) v(xip.xpark.nr) v(xip.park) v(xip.xpark.rm) v(xip.xpark.en)
+ v(xip.xpark.n) v(xip.xpark.nm) v(xip.xpark.cs) i(vdd)
