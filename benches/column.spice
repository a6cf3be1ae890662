* otter-fuse column assembly: the fuse column, wl_supply and the program header, off
* Included by the access, mc and core benches around a sense core whose column switch sits on
* bf. Each bench adds row drivers for the rows it reads and holds every other gate at vss, as an
* idle driver does. The bench supplies vdd, vprog, ibias, vsel and pulse; in a read vsel and
* pulse are low.
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 0 fuse_column
xsupply vsel mode rd vwl vdd vprog 0 wl_supply
xheader pulse ren vsel ibias bf vwl vdd vprog 0 prog_header
