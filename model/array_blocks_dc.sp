otter-fuse array model block run: one fuse of column 0 swept through the trip, through its column select

.include header.spice
.include cells.spice
.include cells/fuse_column.spice
.include build/layout/bit_column_wires.spice

* SUPPLIES AND BIAS
* The selects' drivers and the kit buffers sit on vdds, so i(vdd) is the core's own current
.param ibias=10u
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* READ STATE
* ren and col0 high, park and sae low, through kit buffers as the sequencer drives them. A
* driver holds row 0's gate at VDD in DC, so a source through the 300 ohm of its output PMOS
* stands in.
vren renx 0 {vdd}
vsae saex 0 0
vcol0 colx 0 {vdd}
xbren ren renx vdds 0 sg13g2_buf_2
xbsae sae saex vdds 0 sg13g2_buf_2
xbcol col0 colx vdds 0 sg13g2_buf_2
vrow0 g0x 0 {vdd}
rrow0 g0x g0 300

* SENSE CORE
* vcol carries the fuse current, vj the well current
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
vj nwell vg 0
xload doutb dout vdds 0 sg13g2_buf_1
cbl bl 0 100f

* COLUMN 0
* its column output off with its gate at its source, and its hold released by ren
xselect0 bl selbf col0 ren vdds 0 column_select
vcol selbf bf 0
xcolumn bf g0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column r0=550 r1=300 r2=300 r3=300 r4=300 r5=300
+ r6=300 r7=300 r8=300 r9=300 r10=300 r11=300 r12=300 r13=300 r14=300 r15=300
xprogram0 0 ren vprog bf vprog vdds vprog 0 column_program

* OTHER SELECTS AND PARK
* Fifteen selects held off with their fuse lines at vss, as row 0 holds them, leak into bl beside
* the fuse. Their drivers hold the switches' gates at vss and touch bl no further, so the
* switches alone stand for them. park is off, on its dummy load.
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

.control
set wr_singlescale
set wr_vecnames
save v(xcore.x) v(vg) v(bl) v(xcolumn.f0) i(vcol) i(vj)
dc r.xcolumn.rf0 100 2000 5
wrdata array_blocks_dc.txt v(xcore.x) v(vg) v(bl) v(xcolumn.f0) i(vcol) i(vj)
.endc
.end
