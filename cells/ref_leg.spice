.subckt ref_leg blr ren vss

* REFERENCE
* 550 ohm, the geometric mean of the fuse limits; 4u wide for 0.3 percent sigma.
* Mir and Mbr repeat the column isolation and a bit device, both gated by ren, so the trip
* stays at 550 ohm of fuse.
xmir blr ren nrt vss sg13_hv_nmos w=400u l=0.45u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xrref nrt nrb vss rppd w=4u l=8.22u
xmbr nrb ren vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
.ends ref_leg
