.subckt ref_leg blr ren vss

* REFERENCE
* 550 ohm, the geometric mean of the fuse limits; 4u wide for 0.3 percent sigma.
* Mir and Mbr repeat the column isolation and a bit device, both gated by ren, so the trip
* stays at 550 ohm of fuse.
xmir blr ren nrt vss sg13_hv_nmos w=400u l=0.45u ng=20 as=83.6p ad=76p ps=448.36u pd=407.6u
xrref nrt nrb vss rppd w=4u l=8.22u
xmbr nrb ren vss vss sg13_hv_nmos w=200u l=0.45u ng=10 as=45.6p ad=38p ps=244.56u pd=203.8u
.ends ref_leg
