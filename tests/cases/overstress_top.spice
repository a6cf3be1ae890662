.subckt overstress_top vdd vprog a y vss

* HIGH SIDE
xhigh vprog a vdd vdd sg13_hv_pmos w = 4u l = 0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* CHAIN
xleaf0 a n0 vss overstress_leaf
xleaf1 n0 y vss overstress_leaf
xcap n0 vss cap_cmim w=6u l=6u
r1 y vss 10k
b1 y 0 i={v(y) * 1e-9}
.ends overstress_top
