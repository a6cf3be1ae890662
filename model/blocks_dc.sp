otter-fuse model block run: one fuse swept through the trip

.include header.spice
.include cells.spice

* SUPPLY AND BIAS
.param ibias=10u
vdd vdd 0 {vdd}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* READ STATE
* ren and wl0 high, sae low, all through kit buffers as the sequencer drives them
.param rfuse0=550 rfuse1=300 rfuse2=300 rfuse3=300 rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300
vren renx 0 {vdd}
vwl0 wl0x 0 {vdd}
vsae saex 0 0
xbren ren renx vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
xcolumn column wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column

* SENSE CORE
* vcol carries the fuse current, vj the well current
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
vcol bl column 0
vj nwell vg 0
xload doutb dout vdd 0 sg13g2_buf_1

* LATCH STATE
* With ren high and no strobe the SR latch holds either state, and a DC solution can leave it
* undecided, with crowbar current in the supply that reads as column current. Nodesets of q
* and qb set it to 0, by the net names of the extraction and of the schematic; ngspice ignores
* those that do not exist, and the bench checks that dout stays low. qb is set to 0.9 V rather
* than to {vdd}, which ngspice fails to read on a node that does not exist; it is only the
* first guess of the solution.
.nodeset v(xcore.xlatch_q)=0 v(xcore.xlatch_qb)=0.9
.nodeset v(xcore.xlatch.q)=0 v(xcore.xlatch.qb)=0.9

.control
set wr_singlescale
set wr_vecnames
save v(xcore.x) v(vg) v(bl) v(xcolumn.f0) v(dout) i(vcol) i(vdd) i(vj)
dc r.xcolumn.rf0 300 1000 1
wrdata blocks_dc.txt v(xcore.x) v(vg) v(bl) v(xcolumn.f0) v(dout) i(vcol) i(vdd) i(vj)
.endc
.end
