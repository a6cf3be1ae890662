.subckt column_switch bl bf ren vss

* COLUMN ISOLATION
* Off while ren is low, so vprog on bf never reaches the clamp. 400u/0.45u hv has about 50 ohm at
* ss, -40 C with ren at 0.9 V; it sits in series with every read and ref_leg holds its replica.
xmi bf ren bl vss sg13_hv_nmos w=400u l=0.45u ng=20 as=83.6p ad=76p ps=448.36u pd=407.6u
.ends column_switch
