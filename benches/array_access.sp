otter-fuse array access bench: two rows of two columns read after select edges and a row cycle, from ren low

.include cells/sense_core.spice
.include benches/array_rows.spice
.include build/views/bit_column_row_loads.spice

* The operating point goes straight to gmin stepping (noopiter): the direct Newton try failed and
* took 100 of its 350 iterations.
.option noopiter

* SUPPLIES AND BIAS
.param ibias=10u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg
vvsel vsel 0 0

* CLOCK AND CONTROL
* The sequencer's timing at 50 MHz from rising edges at 10 ns + 20 ns n, each line through a kit
* buffer: ren at 30 ns, the row cycle of row 0 at 50 ns, columns 0 and 1, the row cycle of row 1
* at 110 ns, columns 0 and 1 again. park is high while ren is and no column is, and sae strobes
* each column's second half. The sequencer's own clock-to-output delay of a few hundred ps is
* not in these edges. The clock is the benches' digital one (benches/clock.spice), whose edges at
* 10.05 ns + 20 ns n the post times the reads from; nothing here loads it.
.param edge=100p
.include benches/clock.spice
vren renx 0 pwl(0 0 30n 0 '30n+edge' {vdd})
vwl0 wl0x 0 pwl(0 0 50n 0 '50n+edge' {vdd} 110n {vdd} '110n+edge' 0)
vwl1 wl1x 0 pwl(0 0 110n 0 '110n+edge' {vdd} 170n {vdd} '170n+edge' 0)
vcol0 col0x 0 pwl(0 0 70n 0 '70n+edge' {vdd} 90n {vdd} '90n+edge' 0
+ 130n 0 '130n+edge' {vdd} 150n {vdd} '150n+edge' 0)
vcol1 col1x 0 pwl(0 0 90n 0 '90n+edge' {vdd} 110n {vdd} '110n+edge' 0
+ 150n 0 '150n+edge' {vdd} 170n {vdd} '170n+edge' 0)
vpark parkx 0 pwl(0 0 30n 0 '30n+edge' {vdd} 70n {vdd} '70n+edge' 0 110n 0 '110n+edge' {vdd}
+ 130n {vdd} '130n+edge' 0 170n 0 '170n+edge' {vdd})
vsae saex 0 pwl(0 0 80n 0 '80n+edge' {vdd} 90n {vdd} '90n+edge' 0 100n 0 '100n+edge' {vdd}
+ 110n {vdd} '110n+edge' 0 140n 0 '140n+edge' {vdd} 150n {vdd} '150n+edge' 0
+ 160n 0 '160n+edge' {vdd} 170n {vdd} '170n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbcol0 col0 col0x vdd 0 sg13g2_buf_2
xbcol1 col1 col1x vdd 0 sg13g2_buf_2
xbpark park parkx vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2

* FUSES
* Row 0 reads an open fuse, then 300 ohm after it; row 1 reads 1 kohm after that 300 ohm across
* the row cycle, then 300 ohm. ren clears the latch to 0, so every read moves dout and is timed.
.param rfuse_0_0=1e9 rfuse_0_1=300 rfuse_1_0=1k rfuse_1_1=300

* READ PATH
* vj carries the well current of every gate-and-well-tied PMOS
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
vj nwell vg 0
xload doutb dout vdd 0 sg13g2_buf_1
cbl bl 0 100f

* BITLINE PARK
xpark bl bpark park ren vdd 0 column_select
xrpark bpark 0 0 rppd w=4u l=8.22u

* COLUMNS 0 AND 1
* col and park carry their routes from the sequencer, as in the array
xselect0 bl bf0 col0 ren vdd 0 column_select
xselect1 bl bf1 col1 ren vdd 0 column_select
ccol0 col0 0 40f
ccol1 col1 0 40f
cpark park 0 40f
xcolumn0 bf0 g0 g1 gidle 0 array_column_rows r0={rfuse_0_0} r1={rfuse_1_0}
xcolumn1 bf1 g0 g1 gidle 0 array_column_rows r0={rfuse_0_1} r1={rfuse_1_1}

* OTHER COLUMNS
* Fourteen selects held off, with their fuse lines at vss as a row holds them, put their
* junctions on bl. Each keeps its switch, and their gates share one node that the fourteen
* drivers' output stages hold at vss, as one pair of the fourteen's width, fingers and junctions;
* the drivers were 168 of the bench's MOSFETs. The switches' extractions hold their gate straps,
* and ccsidle is what the fourteen drivers' extraction adds to cs beyond them. The gates need
* their holders, because tied to vss they took 77 ps off the first read of row 0 at slow. Their
* bit devices of rows 0 and 1 load the two rows as one device of fourteen each, with their
* extracted capacitance (bit_column_row_loads, a view of the drawn column that make all writes).
* Their idle rows' gates, which only the idle driver sees, are left out.
xidle2 bl 0 csidle 0 column_switch
xidle3 bl 0 csidle 0 column_switch
xidle4 bl 0 csidle 0 column_switch
xidle5 bl 0 csidle 0 column_switch
xidle6 bl 0 csidle 0 column_switch
xidle7 bl 0 csidle 0 column_switch
xidle8 bl 0 csidle 0 column_switch
xidle9 bl 0 csidle 0 column_switch
xidle10 bl 0 csidle 0 column_switch
xidle11 bl 0 csidle 0 column_switch
xidle12 bl 0 csidle 0 column_switch
xidle13 bl 0 csidle 0 column_switch
xidle14 bl 0 csidle 0 column_switch
xidle15 bl 0 csidle 0 column_switch
xidleon csidle vdd 0 0 sg13_lv_nmos w=448u l=0.13u ng=56 as=100.8p ad=67.2p ps=697.2u pd=464.8u
xidleop csidle vdd vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28 as=67.2p ad=33.6p ps=464.8u pd=232.4u
ccsidle csidle 0 218f
xother g0 g1 0 bit_column_row_loads

* ROWS AND WORDLINE SUPPLY
* rows 2 to 15 in one driver of m = 14 that holds its gates at vss
xdriver0 wl0 mode rd g0 vwl vdd 0 array_row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 array_row_driver
xdriver2 0 mode rd gidle vwl vdd 0 array_row_driver m=14
xsupply vsel mode rd vwl vdd vprog 0 wl_supply

* COLUMN OUTPUTS
* Each column's program output is off, its gate at its source, and its hold is released while
* ren is high. The shared mirror gate hg sits at vprog, as the idle header reference holds it.
xprogram0 0 ren vprog bf0 vprog vdd vprog 0 column_program
xprogram1 0 ren vprog bf1 vprog vdd vprog 0 column_program

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(wl0) v(wl1) v(col0) v(col1) v(park) v(xpark.cs) v(sae) v(dout) v(g0) v(g1) v(vwl)
+ v(xselect0.cs) v(xselect1.cs) v(bf0) v(bf1) v(xcolumn0.f0) v(xcolumn0.f1)
+ v(xcolumn1.f0) v(xcolumn1.f1) v(vg) v(xcore.x) i(vj)
* The run ends 5 ns after the last read, once park's select is back on for the last column gap
tran 0.5n 175n
wrdata array_access.txt v(wl0) v(wl1) v(col0) v(col1) v(park) v(xpark.cs) v(sae) v(dout) v(g0) v(g1) v(vwl)
+ v(xselect0.cs) v(xselect1.cs) v(bf0) v(bf1) v(xcolumn0.f0) v(xcolumn0.f1)
+ v(xcolumn1.f0) v(xcolumn1.f1) v(vg) v(xcore.x) i(vj)
.endc
.end
