.subckt overstress_leaf in out vss

* SWITCH
* the nodes continue on the next line
xn out in
+ mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr mid vss vss rppd w=1u l=2u   ; kit resistor, not a MOSFET
c1 out vss 1f
.ends overstress_leaf
