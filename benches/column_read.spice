* otter-fuse column in read: the fuse column and the idle header, with the wordline supply's read state
* Included by the mc bench and the model's block runs, which measure no part of the wordline
* supply: vwl comes from VDD through the VDD switch's 20 ohm with its 3.7 pF, and mode and rd
* from VDD-domain sources through 1 kohm. The header loads bf as in the IP. The bench supplies
* vdd, vprog, ibias, vsel and pulse; in a read vsel and pulse are low.
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 0 fuse_column
xheader pulse ren vsel ibias bf vwl vdd vprog 0 prog_header
rvwl vdd vwl 20
cvwl vwl 0 3.7p
vmode modes 0 0
rmode modes mode 1k
vrd rds 0 {vdd}
rrd rds rd 1k
