otter-fuse column switch bench: five reads through the drawn switch, then a program pulse with ren low

.include cells/column_switch.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg

* SEQUENCE
* The read frame of benches/strobes.spice, ren rising at lead and rows 0 to 3 for a cycle each
* from lead + 20 ns, then the program sequence with ren low from 120 ns: vsel at 130 ns, row 1 at
* 140 ns, the pulse from 170 to 240 ns, the row off at 250 ns and vsel at 260 ns. The fuse of row 1
* opens at 200 ns, after which the header drives bf up to vprog. benches/switch_post.py reads the pulse's
* times from its trace. sae and the rows are the sequencer's buffers held as sources through
* their output impedance (benches/sequencer_outputs.spice).
.param lead=20n high=10n edge=100p
.include benches/sequencer_outputs.spice
vren renx 0 dc 0 pwl(0 0 {lead} 0 'lead+edge' {vdd} 'lead+100n' {vdd} 'lead+100n+edge' 0)
vsae saex 0 dc 0 pwl(0 0 'lead+20n+high+sae_start' 0 'lead+20n+high+sae_start+sae_ramp' {vdd} 'lead+40n+sae_start' {vdd} 'lead+40n+sae_start+sae_ramp' 0
+ 'lead+40n+high+sae_start' 0 'lead+40n+high+sae_start+sae_ramp' {vdd} 'lead+60n+sae_start' {vdd} 'lead+60n+sae_start+sae_ramp' 0
+ 'lead+60n+high+sae_start' 0 'lead+60n+high+sae_start+sae_ramp' {vdd} 'lead+80n+sae_start' {vdd} 'lead+80n+sae_start+sae_ramp' 0
+ 'lead+80n+high+sae_start' 0 'lead+80n+high+sae_start+sae_ramp' {vdd} 'lead+100n+sae_start' {vdd} 'lead+100n+sae_start+sae_ramp' 0)
vwl0 wl0x 0 dc 0 pwl(0 0 'lead+20n+wl_start' 0 'lead+20n+wl_start+wl_ramp' {vdd} 'lead+40n+wl_start' {vdd} 'lead+40n+wl_start+wl_ramp' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 'lead+40n+wl_start' 0 'lead+40n+wl_start+wl_ramp' {vdd} 'lead+60n+wl_start' {vdd} 'lead+60n+wl_start+wl_ramp' 0
+ '140n+wl_start' 0 '140n+wl_start+wl_ramp' {vdd} '250n+wl_start' {vdd} '250n+wl_start+wl_ramp' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 'lead+60n+wl_start' 0 'lead+60n+wl_start+wl_ramp' {vdd} 'lead+80n+wl_start' {vdd} 'lead+80n+wl_start+wl_ramp' 0)
vwl3 wl3x 0 dc 0 pwl(0 0 'lead+80n+wl_start' 0 'lead+80n+wl_start+wl_ramp' {vdd} 'lead+100n+wl_start' {vdd} 'lead+100n+wl_start+wl_ramp' 0)
vvsel vselx 0 dc 0 pwl(0 0 130n 0 '130n+edge' {vdd} 260n {vdd} '260n+edge' 0)
vpulse pulsex 0 dc 0 pwl(0 0 170n 0 '170n+edge' {vdd} 240n {vdd} '240n+edge' 0)
vintact intact 0 dc 1 pwl(0 1 200n 1 '200n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
rsae saex sae 200
rwl0 wl0x wl0 3k
rwl1 wl1x wl1 3k
rwl2 wl2x wl2 3k
rwl3 wl3x wl3 3k
xbvsel vsel vselx vdd 0 sg13g2_buf_2
xbpulse pulse pulsex vdd 0 sg13g2_buf_2

* SENSE CORE AND SWITCH
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xswitch bl bf ren 0 column_switch
xload doutb dout vdd 0 sg13g2_buf_1

* COLUMN
* Rows 0 to 3 as in fuse_column: 1 kohm, 300 ohm after it, 1 kohm after 300 ohm and an open fuse.
* The twelve idle rows are one fuse of ridle/12 on one bit device of twelve times the width, as in
* the mc bench's column.
.param ridle=300
xcolumn bf g0 g1 g2 g3 intact 0 switch_column
.subckt switch_column bf g0 g1 g2 g3 intact vss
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
rfidle bf fidle {ridle/12}
xmbidle fidle vss vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 as=501.6p ad=456p ps=2740.8u pd=2491.2u
cbf bf vss 40f
cf0 f0 vss 3f
cf1 f1 vss 3f
cf2 f2 vss 3f
cf3 f3 vss 3f
cfidle fidle vss 36f
.ends switch_column

* ROW DRIVERS, WORDLINE SUPPLY AND HEADER
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
xdriver3 wl3 mode rd g3 vwl vdd 0 row_driver
xsupply vsel mode rd vwl vdd vprog 0 wl_supply
xheader pulse ren vsel ibias bf vwl vdd vprog 0 prog_header

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(wl0) v(wl1) v(wl2) v(wl3) v(ren) v(pulse) v(bl) v(bf) v(g1)
tran 0.5n 270n
wrdata switch.txt v(wl0) v(wl1) v(wl2) v(wl3) v(dout) v(ren) v(pulse) v(bl) v(bf) v(g1)
.endc
.end
