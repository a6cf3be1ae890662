otter-fuse column switch bench: five reads through the drawn switch, then a program pulse with ren low

.include cells/column_switch.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg

* SEQUENCE
* The read frame of benches/strobes.spice, ren rising at lead and rows 0 to 4 for a cycle each
* from lead + 20 ns, then the program sequence with ren low: vsel at 180 ns, row 1 at 200 ns, the
* pulse from 240 to 340 ns, the row off at 360 ns and vsel at 380 ns. The fuse of row 1
* opens at 290 ns, after which the header drives bf up to vprog. benches/switch_post.py reads
* the pulse's times from its trace.
.param lead=20n high=10n edge=100p
vren renx 0 dc 0 pwl(0 0 {lead} 0 'lead+edge' {vdd} 'lead+140n' {vdd} 'lead+140n+edge' 0)
vsae saex 0 dc 0 pwl(0 0 'lead+20n+high' 0 'lead+20n+high+edge' {vdd} 'lead+40n' {vdd} 'lead+40n+edge' 0
+ 'lead+40n+high' 0 'lead+40n+high+edge' {vdd} 'lead+60n' {vdd} 'lead+60n+edge' 0
+ 'lead+60n+high' 0 'lead+60n+high+edge' {vdd} 'lead+80n' {vdd} 'lead+80n+edge' 0
+ 'lead+80n+high' 0 'lead+80n+high+edge' {vdd} 'lead+100n' {vdd} 'lead+100n+edge' 0
+ 'lead+100n+high' 0 'lead+100n+high+edge' {vdd} 'lead+120n' {vdd} 'lead+120n+edge' 0)
vwl0 wl0x 0 dc 0 pwl(0 0 'lead+20n' 0 'lead+20n+edge' {vdd} 'lead+40n' {vdd} 'lead+40n+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 'lead+40n' 0 'lead+40n+edge' {vdd} 'lead+60n' {vdd} 'lead+60n+edge' 0
+ 200n 0 '200n+edge' {vdd} 360n {vdd} '360n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 'lead+60n' 0 'lead+60n+edge' {vdd} 'lead+80n' {vdd} 'lead+80n+edge' 0)
vwl3 wl3x 0 dc 0 pwl(0 0 'lead+80n' 0 'lead+80n+edge' {vdd} 'lead+100n' {vdd} 'lead+100n+edge' 0)
vwl4 wl4x 0 dc 0 pwl(0 0 'lead+100n' 0 'lead+100n+edge' {vdd} 'lead+120n' {vdd} 'lead+120n+edge' 0)
vvsel vselx 0 dc 0 pwl(0 0 180n 0 '180n+edge' {vdd} 380n {vdd} '380n+edge' 0)
vpulse pulsex 0 dc 0 pwl(0 0 240n 0 '240n+edge' {vdd} 340n {vdd} '340n+edge' 0)
vintact intact 0 dc 1 pwl(0 1 290n 1 '290n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbwl4 wl4 wl4x vdd 0 sg13g2_buf_2
xbvsel vsel vselx vdd 0 sg13g2_buf_2
xbpulse pulse pulsex vdd 0 sg13g2_buf_2

* SENSE CORE AND SWITCH
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xswitch bl bf ren 0 column_switch
xload doutb dout vdd 0 sg13g2_buf_1

* COLUMN
* Rows 0 to 4 as in fuse_column: 1 kohm, 300 ohm after it, 1 kohm after 300 ohm, an open fuse,
* 300 ohm after it. The eleven idle rows are one fuse of ridle/11 on one bit device of eleven
* times the width, as in the mc bench's column.
.param ridle=300
xcolumn bf g0 g1 g2 g3 g4 intact 0 switch_column
.subckt switch_column bf g0 g1 g2 g3 g4 intact vss
rf0 bf f0 1k
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
* row 1's fuse opens at the fall of intact, in the pulse
rf1 bf f1i 300
sf1 f1i f1 intact 0 fuse
.model fuse sw vt=0.5 vh=0.2 ron=1m roff=1e9
xmb1 f1 g1 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf2 bf f2 1k
xmb2 f2 g2 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf3 bf f3 1e9
xmb3 f3 g3 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf4 bf f4 300
xmb4 f4 g4 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rfidle bf fidle {ridle/11}
xmbidle fidle vss vss vss sg13_hv_nmos w=2200u l=0.45u ng=220 as=459.8p ad=418p ps=2512.4u pd=2283.6u
cbf bf vss 40f
cf0 f0 vss 3f
cf1 f1 vss 3f
cf2 f2 vss 3f
cf3 f3 vss 3f
cf4 f4 vss 3f
cfidle fidle vss 33f
.ends switch_column

* ROW DRIVERS, WORDLINE SUPPLY AND HEADER
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
xdriver3 wl3 mode rd g3 vwl vdd 0 row_driver
xdriver4 wl4 mode rd g4 vwl vdd 0 row_driver
xsupply vsel mode rd vwl vdd vprog 0 wl_supply
xheader pulse ren vsel ibias bf vwl vdd vprog 0 prog_header

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(ren) v(pulse) v(bl) v(bf) v(g1)
tran 0.5n 400n
wrdata switch.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(dout) v(ren) v(pulse) v(bl) v(bf) v(g1)
.endc
.end
