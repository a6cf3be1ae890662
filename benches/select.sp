otter-fuse column select bench: two drawn selects on one bitline, col handed from one to the other and back

.include cells/column_select.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ib 0 ibias dc 10u
rib ibias 0 1meg

* SEQUENCE
* The sequencer's edges at 50 MHz, each line through a kit buffer: ren at 10 ns, column 0 at
* 30 ns, column 1 on the edge at 50 ns that ends column 0, and column 0 again on the edge at
* 70 ns. col's route from the sequencer, about 500 um of Metal2, is the 40 fF that the schematic
* estimated inside the cell.
.param edge=100p
vren renx 0 dc 0 pwl(0 0 10n 0 '10n+edge' {vdd})
vcol0 col0x 0 dc 0 pwl(0 0 30n 0 '30n+edge' {vdd} 50n {vdd} '50n+edge' 0 70n 0 '70n+edge' {vdd})
vcol1 col1x 0 dc 0 pwl(0 0 50n 0 '50n+edge' {vdd} 70n {vdd} '70n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbcol0 col0 col0x vdd 0 sg13g2_buf_2
xbcol1 col1 col1x vdd 0 sg13g2_buf_2
ccol0 col0 0 40f
ccol1 col1 0 40f
vsae sae 0 0

* SENSE CORE AND SELECTS
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xload doutb dout vdd 0 sg13g2_buf_1
xsel0 bl bf0 col0 ren vdd 0 column_select
xsel1 bl bf1 col1 ren vdd 0 column_select

* COLUMNS
* Each fuse line holds its row 0 on, 300 ohm on a bit device whose gate a driver's 300 ohm holds
* at VDD, and its fifteen idle rows as one fuse of 300/15 ohm on one bit device of fifteen times
* the width, as in the mc bench's column.
vrow grow 0 {vdd}
rrow grow g0 300
xcolumn0 bf0 g0 0 select_column
xcolumn1 bf1 g0 0 select_column
.subckt select_column bf g0 vss
rf0 bf f0 300
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rfidle bf fidle 20
xmbidle fidle vss vss vss sg13_hv_nmos w=3000u l=0.45u ng=300 as=627p ad=570p ps=3426u pd=3114u
cbf bf vss 40f
cf0 f0 vss 3f
cfidle fidle vss 45f
.ends select_column

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(col0) v(col1) v(xsel0.cs) v(xsel1.cs)
tran 0.1n 80n
wrdata select.txt v(col0) v(col1) v(xsel0.cs) v(xsel1.cs)
.endc
.end
