otter-fuse model block run: one fuse swept through the trip

.include header.spice
.include cells.spice
.include header_read.spice
.include column_read.spice

* SUPPLIES AND BIAS
.param ibias=10u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
vvsel vsel 0 0
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* READ STATE
* ren high and sae low through kit buffers as the sequencer drives them, and row 0 on
.param rfuse0=550 rfuse1=300 rfuse2=300 rfuse3=300 rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300
vren renx 0 {vdd}
vsae saex 0 0
xbren ren renx vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
* a driver holds a selected row's gate at vwl in DC, so a source through the 300 ohm of its
* output PMOS stands in, as in the small-signal run
vrow0 g0x 0 {vdd}
rrow0 g0x g0 300
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 0
vg9 g9 0 0
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0

* FUSE COLUMN
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 0 fuse_column

* SENSE CORE
* vcol carries the fuse current, vj the well current
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
xswitch bl switchbf ren 0 column_switch
vcol switchbf bf 0
vj nwell vg 0
xload doutb dout vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(xcore.x) v(vg) v(bl) v(xcolumn.f0) i(vcol) i(vj)
* 5 ohm steps found the trip within 0.01 ohm of 1 ohm steps, at 40% of their time
dc r.xcolumn.rf0 100 2000 5
wrdata blocks_dc.txt v(xcore.x) v(vg) v(bl) v(xcolumn.f0) i(vcol) i(vj)
.endc
.end
