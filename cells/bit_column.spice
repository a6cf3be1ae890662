.subckt bit_column bf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss

* BIT DEVICES
* Each serves read and program. 200u/0.45u hv in 20 fingers has about 100 ohm at ss, -40 C with
* its gate at 0.9 V, and about 6 ohm at 3.0 V, where it carries the program current.
* The fuse line bf is drawn over the row and touches no device here: the fuses that join it to
* each drain are bench models in the level above. It stays a port so that LVS holds the drawn
* line apart from every drain and from vss.
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb1 f1 g1 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb2 f2 g2 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb3 f3 g3 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb4 f4 g4 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb5 f5 g5 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb6 f6 g6 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb7 f7 g7 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb8 f8 g8 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb9 f9 g9 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb10 f10 g10 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb11 f11 g11 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb12 f12 g12 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb13 f13 g13 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb14 f14 g14 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmb15 f15 g15 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
.ends bit_column
