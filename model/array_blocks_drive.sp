otter-fuse array model block run: a column select and park turned on from col, and one row of sixteen gates in read and in program

.include header.spice
.include cells.spice

* SUPPLIES
.param edge=100p
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}

* COLUMN SELECT AND PARK
* Both bitlines are held at the clamp's level by sources, whose currents are the select's into a
* grounded fuse line and park's into its dummy load. col and park rise at 20 ns with ren high,
* each with its route from the sequencer, as in the array.
vren renx 0 {vdd}
vcol colx 0 pwl(0 0 20n 0 '20n+edge' {vdd})
xbren ren renx vdd 0 sg13g2_buf_2
xbcol col colx vdd 0 sg13g2_buf_2
xbpark park colx vdd 0 sg13g2_buf_2
ccol col 0 40f
cpark park 0 40f
vbls bls 0 40m
xselect bls bfs col ren vdd 0 column_select
vbfs bfs 0 0
vblp blp 0 40m
xpark blp bpark park ren vdd 0 column_select
xrpark bpark 0 0 rppd w=4u l=8.22u

* ROW IN READ AND IN PROGRAM
* Row 0 rises at 20 ns and falls at 60 ns in a read. vsel rises at 100 ns, and eight cycles
* later, as the program sequence has it, row 0 rises again to vprog. Its gate carries the
* sixteen bit devices of its row with drains and sources at vss, and a driver of m = 15 with its
* row low carries the other rows' load on mode, rd and vwl.
vwl wlx 0 pwl(0 0 20n 0 '20n+edge' {vdd} 60n {vdd} '60n+edge' 0 260n 0 '260n+edge' {vdd})
vvsel vselx 0 pwl(0 0 100n 0 '100n+edge' {vdd})
xbwl wl wlx vdd 0 sg13g2_buf_2
xbvsel vsel vselx vdd 0 sg13g2_buf_2
xdriver wl mode rd g vwl vdd 0 array_row_driver
xidle 0 mode rd gidle vwl vdd 0 array_row_driver m=15
xsupply vsel mode rd vwl vdd vprog 0 wl_supply
xmb 0 g 0 0 sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u m=16

.control
set wr_singlescale
set wr_vecnames
save v(col) v(park) i(vbls) i(vblp) v(wl) v(vsel) v(g) v(vwl)
* 1 ns steps kept TSEL, TROW, TROW_FALL and TROW_PROG within 1% of 0.05 ns steps at tt, in a
* sixth of their time
tran 1n 340n
wrdata array_blocks_drive.txt v(col) v(park) i(vbls) i(vblp) v(wl) v(vsel) v(g) v(vwl)
.endc
.end
