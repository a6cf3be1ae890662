overstress deck with one device node left out of its saves

.include tests/cases/overstress_leaf.spice
.include tests/cases/overstress_top.spice
vdd vdd 0 1.2
vprog vprog 0 3.3
vin in 0 pulse(0 1.2 1n 0.1n 0.1n 5n 10n)
xip vdd vprog in
+ out 0 overstress_top

.control
set wr_singlescale
set wr_vecnames
save v(vprog) v(in) v(vdd) v(xip.n0) v(xip.xleaf0.mid)
+ v(out)
tran 0.1n 20n
wrdata overstress.txt v(vprog) v(in) v(vdd) v(xip.n0) v(xip.xleaf0.mid)
+ v(out) v(xip.xleaf1.mid)
.endc
.end
