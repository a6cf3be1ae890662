otter-fuse array mismatch bench: the access bench's four reads with rows from sources, then a DC sweep of a test fuse through the trip

.include cells/sense_core.spice
.include benches/array_rows.spice
.include build/views/bit_column_row_loads.spice

* Trapezoidal steps damped to xmu 0.45, as in the 16-fuse mismatch bench. With gear one sample in
* 200 stopped with a timestep too small on ibias just after a strobe, at -40 C and at 105 C, and
* 100 fF on ibias moved the stop to another sample.
.option method=trap xmu=0.45

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg
vvsel vsel 0 0

* CONTROL
* The access bench's timing, 25 ns earlier: ren at 5 ns, row 0 at 25 ns,
* columns 0 and 1, row 1 at 85 ns, columns 0 and 1 again. The clock is high for 9 ns (45% duty,
* the least that the ports allow), so each strobe comes 9 ns after its select's edge. The
* operating point already holds ren low, so the access bench's 25 ns more before ren would only
* hold that state. The DC values set the sweep: ren, row 0 and column 0 on, park, column 1 and
* sae off.
.param edge=100p

* SEQUENCER OUTPUTS
* ren keeps its kit buffer (sg13g2_buf_2). sae and the column selects are the sequencer's buffers
* held as sources through their output impedance (benches/sequencer_outputs.spice). Column 0
* starts the transient at its DC value and falls over the first nanosecond, because a step at the
* initial point straight through 1 kohm into the NAND stopped one sample of 200 at 105 C with a
* timestep too small.
.include benches/sequencer_outputs.spice
vren renx 0 dc {vdd} pwl(0 0 5n 0 '5n+edge' {vdd})
vcol0 col0x 0 dc {vdd} pwl(0 {vdd} 1n 0 '45n+col_start' 0 '45n+col_start+col_ramp' {vdd} '65n+col_start' {vdd} '65n+col_start+col_ramp' 0
+ '105n+col_start' 0 '105n+col_start+col_ramp' {vdd} '125n+col_start' {vdd} '125n+col_start+col_ramp' 0)
vcol1 col1x 0 dc 0 pwl(0 0 '65n+col_start' 0 '65n+col_start+col_ramp' {vdd} '85n+col_start' {vdd} '85n+col_start+col_ramp' 0
+ '125n+col_start' 0 '125n+col_start+col_ramp' {vdd} '145n+col_start' {vdd} '145n+col_start+col_ramp' 0)
vpark parkx 0 dc 0 pwl(0 0 '5n+col_start' 0 '5n+col_start+col_ramp' {vdd} '45n+col_start' {vdd} '45n+col_start+col_ramp' 0 '85n+col_start' 0 '85n+col_start+col_ramp' {vdd}
+ '105n+col_start' {vdd} '105n+col_start+col_ramp' 0)
vsae saex 0 dc 0 pwl(0 0 '54n+sae_start' 0 '54n+sae_start+sae_ramp' {vdd} '65n+sae_start' {vdd} '65n+sae_start+sae_ramp' 0 '74n+sae_start' 0 '74n+sae_start+sae_ramp' {vdd}
+ '85n+sae_start' {vdd} '85n+sae_start+sae_ramp' 0 '114n+sae_start' 0 '114n+sae_start+sae_ramp' {vdd} '125n+sae_start' {vdd} '125n+sae_start+sae_ramp' 0
+ '134n+sae_start' 0 '134n+sae_start+sae_ramp' {vdd} '145n+sae_start' {vdd} '145n+sae_start+sae_ramp' 0)
xbren ren renx vdd 0 sg13g2_buf_2
rbcol0 col0x col0 1k
rbcol1 col1x col1 1k
rbpark parkx park 1k
rbsae saex sae 200

* ROWS
* Each row is a source through 112 ohm, the on-resistance of the array row driver's 480u output
* PMOS at VSG = VDD, ss, -40 C. The source's edges are set so that the gate follows the driver's
* own on the access bench at slow: it reaches 95% of VDD 12.8 ns after the row edge, and falls
* through half of VDD 2.1 ns after it.
rrow0 g0x g0 112
rrow1 g1x g1 112
vrow0 g0x 0 dc {vdd} pwl(0 0 29.6n 0 34.1n '0.7*vdd' 36n '0.9*vdd' 36.8n '0.95*vdd' 39.5n {vdd}
+ 86n {vdd} 87.5n 0)
vrow1 g1x 0 dc 0 pwl(0 0 89.6n 0 94.1n '0.7*vdd' 96n '0.9*vdd' 96.8n '0.95*vdd' 99.5n {vdd})

* FUSES
* as in the access bench; fuse (0, 0) is the test fuse of the DC sweep
.param rfuse_0_0=1e9 rfuse_0_1=300 rfuse_1_0=1k rfuse_1_1=300

* READ PATH
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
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
xcolumn0 bf0 g0 g1 0 0 array_column_rows r0={rfuse_0_0} r1={rfuse_1_0}
xcolumn1 bf1 g0 g1 0 0 array_column_rows r0={rfuse_0_1} r1={rfuse_1_1}

* OTHER COLUMNS
* Each idle column is its select's switch with the gate at vss, where its driver holds it, and
* its fuse line at vss, so the fourteen put their junctions and leakage on bl. Their drivers
* were 140 of the bench's MOSFETs. Their bit devices of rows 0 and 1 load the two rows, with
* their extracted capacitance (bit_column_row_loads, a view of the drawn column).
xidle2 bl 0 0 0 column_switch
xidle3 bl 0 0 0 column_switch
xidle4 bl 0 0 0 column_switch
xidle5 bl 0 0 0 column_switch
xidle6 bl 0 0 0 column_switch
xidle7 bl 0 0 0 column_switch
xidle8 bl 0 0 0 column_switch
xidle9 bl 0 0 0 column_switch
xidle10 bl 0 0 0 column_switch
xidle11 bl 0 0 0 column_switch
xidle12 bl 0 0 0 column_switch
xidle13 bl 0 0 0 column_switch
xidle14 bl 0 0 0 column_switch
xidle15 bl 0 0 0 column_switch
xother g0 g1 0 bit_column_row_loads

* PROGRAM OUTPUTS
* Columns 0 and 1 carry their own idle program output and fuse-line hold, as every column of the
* array does, each output as one device (column_program_idle, which benches/array_rows.spice
* includes). The shared reference only holds the mirror gate at vprog in a read, so the gate is
* tied there, and the drain lines' few ohms in series with the outputs' junctions are left out.
xprogram0 0 ren vprog bf0 vprog vdd vprog 0 column_program_idle
xprogram1 0 ren vprog bf1 vprog vdd vprog 0 column_program_idle

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(sae) v(dout) v(xcore.x) v(vg) v(bf0) v(xcolumn0.f0)
+ v(col0) v(col1) v(park) v(xselect0.cs) v(xselect1.cs) v(xpark.cs)
tran 0.5n 147n
wrdata array_mc_tran.txt v(sae) v(dout) v(xcore.x) v(vg)
+ v(col0) v(col1) v(park) v(xselect0.cs) v(xselect1.cs) v(xpark.cs)
dc r.xcolumn0.rf0 400 800 20
wrdata array_mc_sweep.txt v(xcore.x) v(vg) v(bf0) v(xcolumn0.f0)
.endc
.end
