.subckt ref_leg blr ren vss

* REFERENCE
* 550 ohm, the geometric mean of the fuse limits; 4u wide for 0.3 percent sigma
xrref blr nref vss rppd w=4u l=8.22u
* replica of a row select, gated by ren
xmsr nref ren vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
.ends ref_leg
