* Written by python3 -m benches.array_records, with the nodes of every device that can see vprog
wrdata array_program.txt v(charge) v(xip.dout) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20)
+ v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34)
+ v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48)
+ v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62)
+ v(q63) v(q64) v(q65) v(q66) v(q67) v(q68) v(q69) v(q70) v(q71) v(q72) v(q73) v(q74) v(q75) v(q76)
+ v(q77) v(q78) v(q79) v(q80) v(q81) v(q82) v(q83) v(q84) v(q85) v(q86) v(q87) v(q88) v(q89) v(q90)
+ v(q91) v(q92) v(q93) v(q94) v(q95) v(q96) v(q97) v(q98) v(q99) v(q100) v(q101) v(q102) v(q103)
+ v(q104) v(q105) v(q106) v(q107) v(q108) v(q109) v(q110) v(q111) v(q112) v(q113) v(q114) v(q115)
+ v(q116) v(q117) v(q118) v(q119) v(q120) v(q121) v(q122) v(q123) v(q124) v(q125) v(q126) v(q127)
+ v(q128) v(q129) v(q130) v(q131) v(q132) v(q133) v(q134) v(q135) v(q136) v(q137) v(q138) v(q139)
+ v(q140) v(q141) v(q142) v(q143) v(q144) v(q145) v(q146) v(q147) v(q148) v(q149) v(q150) v(q151)
+ v(q152) v(q153) v(q154) v(q155) v(q156) v(q157) v(q158) v(q159) v(q160) v(q161) v(q162) v(q163)
+ v(q164) v(q165) v(q166) v(q167) v(q168) v(q169) v(q170) v(q171) v(q172) v(q173) v(q174) v(q175)
+ v(q176) v(q177) v(q178) v(q179) v(q180) v(q181) v(q182) v(q183) v(q184) v(q185) v(q186) v(q187)
+ v(q188) v(q189) v(q190) v(q191) v(q192) v(q193) v(q194) v(q195) v(q196) v(q197) v(q198) v(q199)
+ v(q200) v(q201) v(q202) v(q203) v(q204) v(q205) v(q206) v(q207) v(q208) v(q209) v(q210) v(q211)
+ v(q212) v(q213) v(q214) v(q215) v(q216) v(q217) v(q218) v(q219) v(q220) v(q221) v(q222) v(q223)
+ v(q224) v(q225) v(q226) v(q227) v(q228) v(q229) v(q230) v(q231) v(q232) v(q233) v(q234) v(q235)
+ v(q236) v(q237) v(q238) v(q239) v(q240) v(q241) v(q242) v(q243) v(q244) v(q245) v(q246) v(q247)
+ v(q248) v(q249) v(q250) v(q251) v(q252) v(q253) v(q254) v(q255) v(xip.pulse) v(xip.vsel)
+ v(xip.vwl) v(xip.wl0) v(xip.wl1) v(xip.wl2) v(xip.xcolumn0.l0) v(xip.xcolumn0.l1)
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
+ v(xip.xcolumn0.f0) v(xip.g0) v(xip.vssc0) v(xip.xcolumn0.f1) v(xip.g1) v(xip.xcolumn0.f2)
+ v(xip.g2) v(xip.xcolumn0.f3) v(xip.g3) v(xip.xcolumn0.f4) v(xip.g4) v(xip.xcolumn0.f5) v(xip.g5)
+ v(xip.xcolumn0.f6) v(xip.g6) v(xip.xcolumn0.f7) v(xip.g7) v(xip.xcolumn0.f8) v(xip.g8)
+ v(xip.xcolumn0.f9) v(xip.g9) v(xip.xcolumn0.f10) v(xip.g10) v(xip.xcolumn0.f11) v(xip.g11)
+ v(xip.xcolumn0.f12) v(xip.g12) v(xip.xcolumn0.f13) v(xip.g13) v(xip.xcolumn0.f14) v(xip.g14)
+ v(xip.xcolumn0.f15) v(xip.g15) v(xip.xcolumn1.f0) v(xip.vssc1) v(xip.xcolumn1.f1)
+ v(xip.xcolumn1.f2) v(xip.xcolumn1.f3) v(xip.xcolumn1.f4) v(xip.xcolumn1.f5) v(xip.xcolumn1.f6)
+ v(xip.xcolumn1.f7) v(xip.xcolumn1.f8) v(xip.xcolumn1.f9) v(xip.xcolumn1.f10) v(xip.xcolumn1.f11)
+ v(xip.xcolumn1.f12) v(xip.xcolumn1.f13) v(xip.xcolumn1.f14) v(xip.xcolumn1.f15) v(xip.xcolumn2.f0)
+ v(xip.vssc2) v(xip.xcolumn2.f1) v(xip.xcolumn2.f2) v(xip.xcolumn2.f3) v(xip.xcolumn2.f4)
+ v(xip.xcolumn2.f5) v(xip.xcolumn2.f6) v(xip.xcolumn2.f7) v(xip.xcolumn2.f8) v(xip.xcolumn2.f9)
+ v(xip.xcolumn2.f10) v(xip.xcolumn2.f11) v(xip.xcolumn2.f12) v(xip.xcolumn2.f13)
+ v(xip.xcolumn2.f14) v(xip.xcolumn2.f15) v(xip.xcolumn3.f0) v(xip.vssc3) v(xip.xcolumn3.f1)
+ v(xip.xcolumn3.f2) v(xip.xcolumn3.f3) v(xip.xcolumn3.f4) v(xip.xcolumn3.f5) v(xip.xcolumn3.f6)
+ v(xip.xcolumn3.f7) v(xip.xcolumn3.f8) v(xip.xcolumn3.f9) v(xip.xcolumn3.f10) v(xip.xcolumn3.f11)
+ v(xip.xcolumn3.f12) v(xip.xcolumn3.f13) v(xip.xcolumn3.f14) v(xip.xcolumn3.f15) v(xip.xcolumn4.f0)
+ v(xip.vssc4) v(xip.xcolumn4.f1) v(xip.xcolumn4.f2) v(xip.xcolumn4.f3) v(xip.xcolumn4.f4)
+ v(xip.xcolumn4.f5) v(xip.xcolumn4.f6) v(xip.xcolumn4.f7) v(xip.xcolumn4.f8) v(xip.xcolumn4.f9)
+ v(xip.xcolumn4.f10) v(xip.xcolumn4.f11) v(xip.xcolumn4.f12) v(xip.xcolumn4.f13)
+ v(xip.xcolumn4.f14) v(xip.xcolumn4.f15) v(xip.xcolumn5.f0) v(xip.vssc5) v(xip.xcolumn5.f1)
+ v(xip.xcolumn5.f2) v(xip.xcolumn5.f3) v(xip.xcolumn5.f4) v(xip.xcolumn5.f5) v(xip.xcolumn5.f6)
+ v(xip.xcolumn5.f7) v(xip.xcolumn5.f8) v(xip.xcolumn5.f9) v(xip.xcolumn5.f10) v(xip.xcolumn5.f11)
+ v(xip.xcolumn5.f12) v(xip.xcolumn5.f13) v(xip.xcolumn5.f14) v(xip.xcolumn5.f15) v(xip.xcolumn6.f0)
+ v(xip.vssc6) v(xip.xcolumn6.f1) v(xip.xcolumn6.f2) v(xip.xcolumn6.f3) v(xip.xcolumn6.f4)
+ v(xip.xcolumn6.f5) v(xip.xcolumn6.f6) v(xip.xcolumn6.f7) v(xip.xcolumn6.f8) v(xip.xcolumn6.f9)
+ v(xip.xcolumn6.f10) v(xip.xcolumn6.f11) v(xip.xcolumn6.f12) v(xip.xcolumn6.f13)
+ v(xip.xcolumn6.f14) v(xip.xcolumn6.f15) v(xip.xcolumn7.f0) v(xip.vssc7) v(xip.xcolumn7.f1)
+ v(xip.xcolumn7.f2) v(xip.xcolumn7.f3) v(xip.xcolumn7.f4) v(xip.xcolumn7.f5) v(xip.xcolumn7.f6)
+ v(xip.xcolumn7.f7) v(xip.xcolumn7.f8) v(xip.xcolumn7.f9) v(xip.xcolumn7.f10) v(xip.xcolumn7.f11)
+ v(xip.xcolumn7.f12) v(xip.xcolumn7.f13) v(xip.xcolumn7.f14) v(xip.xcolumn7.f15) v(xip.xcolumn8.f0)
+ v(xip.vssc8) v(xip.xcolumn8.f1) v(xip.xcolumn8.f2) v(xip.xcolumn8.f3) v(xip.xcolumn8.f4)
+ v(xip.xcolumn8.f5) v(xip.xcolumn8.f6) v(xip.xcolumn8.f7) v(xip.xcolumn8.f8) v(xip.xcolumn8.f9)
+ v(xip.xcolumn8.f10) v(xip.xcolumn8.f11) v(xip.xcolumn8.f12) v(xip.xcolumn8.f13)
+ v(xip.xcolumn8.f14) v(xip.xcolumn8.f15) v(xip.xcolumn9.f0) v(xip.vssc9) v(xip.xcolumn9.f1)
+ v(xip.xcolumn9.f2) v(xip.xcolumn9.f3) v(xip.xcolumn9.f4) v(xip.xcolumn9.f5) v(xip.xcolumn9.f6)
+ v(xip.xcolumn9.f7) v(xip.xcolumn9.f8) v(xip.xcolumn9.f9) v(xip.xcolumn9.f10) v(xip.xcolumn9.f11)
+ v(xip.xcolumn9.f12) v(xip.xcolumn9.f13) v(xip.xcolumn9.f14) v(xip.xcolumn9.f15)
+ v(xip.xcolumn10.f0) v(xip.vssc10) v(xip.xcolumn10.f1) v(xip.xcolumn10.f2) v(xip.xcolumn10.f3)
+ v(xip.xcolumn10.f4) v(xip.xcolumn10.f5) v(xip.xcolumn10.f6) v(xip.xcolumn10.f7)
+ v(xip.xcolumn10.f8) v(xip.xcolumn10.f9) v(xip.xcolumn10.f10) v(xip.xcolumn10.f11)
+ v(xip.xcolumn10.f12) v(xip.xcolumn10.f13) v(xip.xcolumn10.f14) v(xip.xcolumn10.f15)
+ v(xip.xcolumn11.f0) v(xip.vssc11) v(xip.xcolumn11.f1) v(xip.xcolumn11.f2) v(xip.xcolumn11.f3)
+ v(xip.xcolumn11.f4) v(xip.xcolumn11.f5) v(xip.xcolumn11.f6) v(xip.xcolumn11.f7)
+ v(xip.xcolumn11.f8) v(xip.xcolumn11.f9) v(xip.xcolumn11.f10) v(xip.xcolumn11.f11)
+ v(xip.xcolumn11.f12) v(xip.xcolumn11.f13) v(xip.xcolumn11.f14) v(xip.xcolumn11.f15)
+ v(xip.xcolumn12.f0) v(xip.vssc12) v(xip.xcolumn12.f1) v(xip.xcolumn12.f2) v(xip.xcolumn12.f3)
+ v(xip.xcolumn12.f4) v(xip.xcolumn12.f5) v(xip.xcolumn12.f6) v(xip.xcolumn12.f7)
+ v(xip.xcolumn12.f8) v(xip.xcolumn12.f9) v(xip.xcolumn12.f10) v(xip.xcolumn12.f11)
+ v(xip.xcolumn12.f12) v(xip.xcolumn12.f13) v(xip.xcolumn12.f14) v(xip.xcolumn12.f15)
+ v(xip.xcolumn13.f0) v(xip.vssc13) v(xip.xcolumn13.f1) v(xip.xcolumn13.f2) v(xip.xcolumn13.f3)
+ v(xip.xcolumn13.f4) v(xip.xcolumn13.f5) v(xip.xcolumn13.f6) v(xip.xcolumn13.f7)
+ v(xip.xcolumn13.f8) v(xip.xcolumn13.f9) v(xip.xcolumn13.f10) v(xip.xcolumn13.f11)
+ v(xip.xcolumn13.f12) v(xip.xcolumn13.f13) v(xip.xcolumn13.f14) v(xip.xcolumn13.f15)
+ v(xip.xcolumn14.f0) v(xip.vssc14) v(xip.xcolumn14.f1) v(xip.xcolumn14.f2) v(xip.xcolumn14.f3)
+ v(xip.xcolumn14.f4) v(xip.xcolumn14.f5) v(xip.xcolumn14.f6) v(xip.xcolumn14.f7)
+ v(xip.xcolumn14.f8) v(xip.xcolumn14.f9) v(xip.xcolumn14.f10) v(xip.xcolumn14.f11)
+ v(xip.xcolumn14.f12) v(xip.xcolumn14.f13) v(xip.xcolumn14.f14) v(xip.xcolumn14.f15)
+ v(xip.xcolumn15.f0) v(xip.vssc15) v(xip.xcolumn15.f1) v(xip.xcolumn15.f2) v(xip.xcolumn15.f3)
+ v(xip.xcolumn15.f4) v(xip.xcolumn15.f5) v(xip.xcolumn15.f6) v(xip.xcolumn15.f7)
+ v(xip.xcolumn15.f8) v(xip.xcolumn15.f9) v(xip.xcolumn15.f10) v(xip.xcolumn15.f11)
+ v(xip.xcolumn15.f12) v(xip.xcolumn15.f13) v(xip.xcolumn15.f14) v(xip.xcolumn15.f15)
+ v(xip.xdriver0.wlb) v(vdd) v(xip.xdriver0.wld) v(xip.xdriver0.p) v(xip.xdriver0.q)
+ v(xip.xdriver0.pa) v(xip.mode) v(xip.rd) v(xip.xdriver0.ng) v(xip.xdriver1.wlb)
+ v(xip.xdriver1.wld) v(xip.xdriver1.p) v(xip.xdriver1.q) v(xip.xdriver1.pa) v(xip.xdriver1.ng)
+ v(xip.xdriver2.wlb) v(xip.xdriver2.wld) v(xip.xdriver2.p) v(xip.xdriver2.q) v(xip.xdriver2.pa)
+ v(xip.xdriver2.ng) v(xip.xdriver3.wlb) v(xip.wl3) v(xip.xdriver3.wld) v(xip.xdriver3.p)
+ v(xip.xdriver3.q) v(xip.xdriver3.pa) v(xip.xdriver3.ng) v(xip.xdriver4.wlb) v(xip.wl4)
+ v(xip.xdriver4.wld) v(xip.xdriver4.p) v(xip.xdriver4.q) v(xip.xdriver4.pa) v(xip.xdriver4.ng)
+ v(xip.xdriver5.wlb) v(xip.wl5) v(xip.xdriver5.wld) v(xip.xdriver5.p) v(xip.xdriver5.q)
+ v(xip.xdriver5.pa) v(xip.xdriver5.ng) v(xip.xdriver6.wlb) v(xip.wl6) v(xip.xdriver6.wld)
+ v(xip.xdriver6.p) v(xip.xdriver6.q) v(xip.xdriver6.pa) v(xip.xdriver6.ng) v(xip.xdriver7.wlb)
+ v(xip.wl7) v(xip.xdriver7.wld) v(xip.xdriver7.p) v(xip.xdriver7.q) v(xip.xdriver7.pa)
+ v(xip.xdriver7.ng) v(xip.xdriver8.wlb) v(xip.wl8) v(xip.xdriver8.wld) v(xip.xdriver8.p)
+ v(xip.xdriver8.q) v(xip.xdriver8.pa) v(xip.xdriver8.ng) v(xip.xdriver9.wlb) v(xip.wl9)
+ v(xip.xdriver9.wld) v(xip.xdriver9.p) v(xip.xdriver9.q) v(xip.xdriver9.pa) v(xip.xdriver9.ng)
+ v(xip.xdriver10.wlb) v(xip.wl10) v(xip.xdriver10.wld) v(xip.xdriver10.p) v(xip.xdriver10.q)
+ v(xip.xdriver10.pa) v(xip.xdriver10.ng) v(xip.xdriver11.wlb) v(xip.wl11) v(xip.xdriver11.wld)
+ v(xip.xdriver11.p) v(xip.xdriver11.q) v(xip.xdriver11.pa) v(xip.xdriver11.ng) v(xip.xdriver12.wlb)
+ v(xip.wl12) v(xip.xdriver12.wld) v(xip.xdriver12.p) v(xip.xdriver12.q) v(xip.xdriver12.pa)
+ v(xip.xdriver12.ng) v(xip.xdriver13.wlb) v(xip.wl13) v(xip.xdriver13.wld) v(xip.xdriver13.p)
+ v(xip.xdriver13.q) v(xip.xdriver13.pa) v(xip.xdriver13.ng) v(xip.xdriver14.wlb) v(xip.wl14)
+ v(xip.xdriver14.wld) v(xip.xdriver14.p) v(xip.xdriver14.q) v(xip.xdriver14.pa) v(xip.xdriver14.ng)
+ v(xip.xdriver15.wlb) v(xip.wl15) v(xip.xdriver15.wld) v(xip.xdriver15.p) v(xip.xdriver15.q)
+ v(xip.xdriver15.pa) v(xip.xdriver15.ng) v(xip.xsupply.vselb) v(xip.xsupply.vprog_on)
+ v(xip.xsupply.rdp) v(xip.xsupply.sdg) v(xip.xsupply.vdd_on) v(xip.xsupply.nw) v(xip.xsupply.gp)
+ v(vprog) v(xip.xsupply.idle) v(xip.xsupply.pullp) v(xip.xsupply.pull) v(xip.xheader.ref) v(ibias)
+ v(xip.xheader.rg) v(xip.xheader.rs1) v(xip.xheader.rs2) v(xip.xheader.rs3) v(xip.xheader.rs4)
+ v(xip.xheader.rs5) v(xip.xheader.rs6) v(xip.xheader.rs7) v(xip.xheader.pa) v(xip.xheader.cs1)
+ v(xip.xheader.cs2) v(xip.xheader.cs3) v(xip.xheader.cs4) v(xip.xheader.cs5) v(xip.xheader.cs6)
+ v(xip.xheader.cs7) v(xip.xheader.rp) v(xip.hold) v(xip.xheader.vselb) v(xip.xheader.vp)
+ v(xip.xheader.nb) v(xip.xheader.n2) v(xip.xheader.ncs) v(xip.hg) v(xip.xheader.gc)
+ v(xip.xheader.nr) v(xip.xheader.nrs) v(xip.vbank) v(xip.xheader.po) v(xip.xheader.pq) v(xip.ren)
+ v(xip.xheader.hm) v(xip.out0) v(xip.xprogram0.hgc) v(xip.src0) v(xip.xprogram0.pq)
+ v(xip.xprogram0.po) v(xip.pcol0) v(xip.xprogram0.hold) v(xip.xprogram0.hm) v(xip.out1)
+ v(xip.xprogram1.hgc) v(xip.src1) v(xip.xprogram1.pq) v(xip.xprogram1.po) v(xip.pcol1)
+ v(xip.xprogram1.hold) v(xip.xprogram1.hm) v(xip.out2) v(xip.xprogram2.hgc) v(xip.src2)
+ v(xip.xprogram2.pq) v(xip.xprogram2.po) v(xip.pcol2) v(xip.xprogram2.hold) v(xip.xprogram2.hm)
+ v(xip.out3) v(xip.xprogram3.hgc) v(xip.src3) v(xip.xprogram3.pq) v(xip.xprogram3.po) v(xip.pcol3)
+ v(xip.xprogram3.hold) v(xip.xprogram3.hm) v(xip.out4) v(xip.xprogram4.hgc) v(xip.src4)
+ v(xip.xprogram4.pq) v(xip.xprogram4.po) v(xip.pcol4) v(xip.xprogram4.hold) v(xip.xprogram4.hm)
+ v(xip.out5) v(xip.xprogram5.hgc) v(xip.src5) v(xip.xprogram5.pq) v(xip.xprogram5.po) v(xip.pcol5)
+ v(xip.xprogram5.hold) v(xip.xprogram5.hm) v(xip.out6) v(xip.xprogram6.hgc) v(xip.src6)
+ v(xip.xprogram6.pq) v(xip.xprogram6.po) v(xip.pcol6) v(xip.xprogram6.hold) v(xip.xprogram6.hm)
+ v(xip.out7) v(xip.xprogram7.hgc) v(xip.src7) v(xip.xprogram7.pq) v(xip.xprogram7.po) v(xip.pcol7)
+ v(xip.xprogram7.hold) v(xip.xprogram7.hm) v(xip.out8) v(xip.xprogram8.hgc) v(xip.src8)
+ v(xip.xprogram8.pq) v(xip.xprogram8.po) v(xip.pcol8) v(xip.xprogram8.hold) v(xip.xprogram8.hm)
+ v(xip.out9) v(xip.xprogram9.hgc) v(xip.src9) v(xip.xprogram9.pq) v(xip.xprogram9.po) v(xip.pcol9)
+ v(xip.xprogram9.hold) v(xip.xprogram9.hm) v(xip.out10) v(xip.xprogram10.hgc) v(xip.src10)
+ v(xip.xprogram10.pq) v(xip.xprogram10.po) v(xip.pcol10) v(xip.xprogram10.hold)
+ v(xip.xprogram10.hm) v(xip.out11) v(xip.xprogram11.hgc) v(xip.src11) v(xip.xprogram11.pq)
+ v(xip.xprogram11.po) v(xip.pcol11) v(xip.xprogram11.hold) v(xip.xprogram11.hm) v(xip.out12)
+ v(xip.xprogram12.hgc) v(xip.src12) v(xip.xprogram12.pq) v(xip.xprogram12.po) v(xip.pcol12)
+ v(xip.xprogram12.hold) v(xip.xprogram12.hm) v(xip.out13) v(xip.xprogram13.hgc) v(xip.src13)
+ v(xip.xprogram13.pq) v(xip.xprogram13.po) v(xip.pcol13) v(xip.xprogram13.hold)
+ v(xip.xprogram13.hm) v(xip.out14) v(xip.xprogram14.hgc) v(xip.src14) v(xip.xprogram14.pq)
+ v(xip.xprogram14.po) v(xip.pcol14) v(xip.xprogram14.hold) v(xip.xprogram14.hm) v(xip.out15)
+ v(xip.xprogram15.hgc) v(xip.src15) v(xip.xprogram15.pq) v(xip.xprogram15.po) v(xip.pcol15)
+ v(xip.xprogram15.hold) v(xip.xprogram15.hm) i(vdd)
