.subckt column_program pcol ren hg bf source vdd vprog vss

* OUTPUT
* source is this output's own strap from the mirror diode's node vprog
xoutput hgc bf source header_output

* GATE SWITCH
* hgc takes the shared mirror gate hg while pcol is high, and sits at the output's own source
* otherwise. The pass device carries only gate charge, so it adds no drop to the mirror.
xpass hg pq hgc vprog sg13_hv_pmos w=20u l=0.45u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xpull hgc po source source sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* LEVEL SHIFT
* pcol comes from the VDD domain. With VDD absent pq stays at vprog and po at vss, so the pass
* device is off and the pull-up holds the output off.
xpn pq pcol vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrq vprog pq vss rppd w=0.5u l=190u
xpp po pq vprog vprog sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xro po vss vss rppd w=0.5u l=380u

* FUSE LINE HOLD
* bf is held at vss unless a read is on or this column is programmed
xhn1 hold ren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhn2 hold pcol vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhp1 hm ren vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhp2 hold pcol hm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhold bf hold vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
.ends column_program
