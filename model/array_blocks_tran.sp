otter-fuse array model block run: the pole at X and eight strobes on either side of the trip, with the array's bitline load

.include header.spice
.include cells.spice
.include cells/fuse_column.spice
.include build/layout/bit_column_wires.spice
.include fuses.spice

* SUPPLIES AND BIAS
* The selects' drivers and the kit buffers sit on vdds, so i(vdd) is the core's own current
.param ibias=10u
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* STROBES
* The sequencer's timing at 50 MHz, with column 0 selected throughout and its rows changing, as
* in the 16-fuse IP's block run. The DC values hold row 8, the fuse at the trip, for the
* small-signal run: ren, col0 and row 8 on, sae off. The transient ends on row 8 for two cycles
* with no strobe, where the supply current is read. wl0 to wl7 drive nothing and only mark each
* read, so they have no buffers, which took a fifth of the run.
.param edge=100p
vren renx 0 dc {vdd} pwl(0 0 20n 0 '20n+edge' {vdd})
vcol colx 0 dc {vdd} pwl(0 0 20n 0 '20n+edge' {vdd})
vwl0 wl0 0 dc 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1 0 dc 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2 0 dc 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
vwl3 wl3 0 dc 0 pwl(0 0 100n 0 '100n+edge' {vdd} 120n {vdd} '120n+edge' 0)
vwl4 wl4 0 dc 0 pwl(0 0 120n 0 '120n+edge' {vdd} 140n {vdd} '140n+edge' 0)
vwl5 wl5 0 dc 0 pwl(0 0 140n 0 '140n+edge' {vdd} 160n {vdd} '160n+edge' 0)
vwl6 wl6 0 dc 0 pwl(0 0 160n 0 '160n+edge' {vdd} 180n {vdd} '180n+edge' 0)
vwl7 wl7 0 dc 0 pwl(0 0 180n 0 '180n+edge' {vdd} 200n {vdd} '200n+edge' 0)
vsae saex 0 dc 0 pwl(0 0 50n 0 '50n+edge' {vdd} 60n {vdd} '60n+edge' 0
+ 70n 0 '70n+edge' {vdd} 80n {vdd} '80n+edge' 0 90n 0 '90n+edge' {vdd} 100n {vdd} '100n+edge' 0
+ 110n 0 '110n+edge' {vdd} 120n {vdd} '120n+edge' 0 130n 0 '130n+edge' {vdd} 140n {vdd} '140n+edge' 0
+ 150n 0 '150n+edge' {vdd} 160n {vdd} '160n+edge' 0 170n 0 '170n+edge' {vdd} 180n {vdd} '180n+edge' 0
+ 190n 0 '190n+edge' {vdd} 200n {vdd} '200n+edge' 0)
xbren ren renx vdds 0 sg13g2_buf_2
xbcol col0 colx vdds 0 sg13g2_buf_2
xbsae sae saex vdds 0 sg13g2_buf_2

* ROW GATES
* The block run measures the sense core on the array's bitline, so each row's gate comes from
* a source through the 300 ohm of a driver's output PMOS, with the 16-fuse row driver's edges at
* slow, 0.9 V, as in the 16-fuse IP's block run.
.param rise=2.7n fall=0.6n
vrow0 g0x 0 dc 0 pwl(0 0 42.3n 0 '42.3n+rise' {vdd} 60.7n {vdd} '60.7n+fall' 0)
rrow0 g0x g0 300
vrow1 g1x 0 dc 0 pwl(0 0 62.3n 0 '62.3n+rise' {vdd} 80.7n {vdd} '80.7n+fall' 0)
rrow1 g1x g1 300
vrow2 g2x 0 dc 0 pwl(0 0 82.3n 0 '82.3n+rise' {vdd} 100.7n {vdd} '100.7n+fall' 0)
rrow2 g2x g2 300
vrow3 g3x 0 dc 0 pwl(0 0 102.3n 0 '102.3n+rise' {vdd} 120.7n {vdd} '120.7n+fall' 0)
rrow3 g3x g3 300
vrow4 g4x 0 dc 0 pwl(0 0 122.3n 0 '122.3n+rise' {vdd} 140.7n {vdd} '140.7n+fall' 0)
rrow4 g4x g4 300
vrow5 g5x 0 dc 0 pwl(0 0 142.3n 0 '142.3n+rise' {vdd} 160.7n {vdd} '160.7n+fall' 0)
rrow5 g5x g5 300
vrow6 g6x 0 dc 0 pwl(0 0 162.3n 0 '162.3n+rise' {vdd} 180.7n {vdd} '180.7n+fall' 0)
rrow6 g6x g6 300
vrow7 g7x 0 dc 0 pwl(0 0 182.3n 0 '182.3n+rise' {vdd} 200.7n {vdd} '200.7n+fall' 0)
rrow7 g7x g7 300
vrow8 g8x 0 dc {vdd} pwl(0 0 202.3n 0 '202.3n+rise' {vdd})
rrow8 g8x g8 300

* SENSE CORE
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
vj nwell vg 0
xload doutb dout vdds 0 sg13g2_buf_1
cbl bl 0 100f

* COLUMN 0
* iac pulls a small-signal current from the fuse line; it is zero in the transient
xselect0 bl bf col0 ren vdds 0 column_select
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 0 0 0 0 0 0 0 0 fuse_column
xprogram0 0 ren vprog bf vprog vdds vprog 0 column_program
iac bf 0 dc 0 ac 1u

* OTHER SELECTS AND PARK
* Fifteen selects off with their fuse lines at vss, as their switches alone with the gates at vss
* where their drivers hold them, and park off
xselect1 bl 0 0 0 column_switch
xselect2 bl 0 0 0 column_switch
xselect3 bl 0 0 0 column_switch
xselect4 bl 0 0 0 column_switch
xselect5 bl 0 0 0 column_switch
xselect6 bl 0 0 0 column_switch
xselect7 bl 0 0 0 column_switch
xselect8 bl 0 0 0 column_switch
xselect9 bl 0 0 0 column_switch
xselect10 bl 0 0 0 column_switch
xselect11 bl 0 0 0 column_switch
xselect12 bl 0 0 0 column_switch
xselect13 bl 0 0 0 column_switch
xselect14 bl 0 0 0 column_switch
xselect15 bl 0 0 0 column_switch
xpark bl bpark 0 ren vdds 0 column_select
xrpark bpark 0 0 rppd w=4u l=8.22u

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(xcore.x) v(vg)
ac dec 40 1meg 100g
let gain = mag(v(xcore.x))
wrdata array_blocks_ac.txt gain
destroy all
save v(sae) v(dout) v(xcore.x) v(vg) v(xcore.outp) v(xcore.outn) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) i(vdd) i(vj)
* 0.2 ns steps kept the decision and latch delays of a read within 0.06 ns of 0.05 ns steps at
* tt, half a percent of the access time, in half their time
tran 0.2n 240n
wrdata array_blocks_tran.txt v(sae) v(dout) v(xcore.x) v(vg) v(xcore.outp) v(xcore.outn) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) i(vdd) i(vj)
.endc
.end
