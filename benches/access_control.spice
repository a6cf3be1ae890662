* otter-fuse access reads: the control lines that run benches/access_reads.spice
set wr_singlescale
set wr_vecnames
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9)
+ v(sae) v(dout) v(vg) v(bf) v(vwl) i(vj) v(xcore.x) v(xcore.vc)
+ v(xcolumn.f0) v(xcolumn.f1) v(xcolumn.f2) v(xcolumn.f3) v(xcolumn.f4)
+ v(xcolumn.f5) v(xcolumn.f6) v(xcolumn.f7) v(xcolumn.f8) v(xcolumn.f9)
* The run ends 2 ns after the clock edge that drops row 9, whose gate is below 98% of vwl
* 0.8 ns after it at slow, -40 C.
tran 0.5n 292n
wrdata access.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9)
+ v(sae) v(dout) v(vg) v(bf) v(vwl) i(vj) v(xcore.x) v(xcore.vc)
+ v(xcolumn.f0) v(xcolumn.f1) v(xcolumn.f2) v(xcolumn.f3) v(xcolumn.f4)
+ v(xcolumn.f5) v(xcolumn.f6) v(xcolumn.f7) v(xcolumn.f8) v(xcolumn.f9)
