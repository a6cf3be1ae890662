* A column program cell in the form of a merged extraction, three outputs in place of nine: the
* second one turned round, a dummy on source, the pass device, one level shift device, the hold
* and one of its logic, one rppd strip of the level shift, and capacitors on some pairs of nets
.subckt column_program pcol ren hg bf source vdd vprog vss
xmh1 bf hgc source source sg13_hv_pmos ad=76p pd=415.2u as=76p ps=415.2u w=400u l=0.6u pre_layout=0 ng=40
xmh2 source hgc bf source sg13_hv_pmos ad=70p pd=400u as=76p ps=415.2u w=400u l=0.6u pre_layout=0 ng=40
xmh3 bf hgc source source sg13_hv_pmos ad=76p pd=415.2u as=76p ps=415.2u w=400u l=0.6u pre_layout=0 ng=40
X59 source source source source sg13_hv_pmos ad=5.3p pd=31.06u as=829.46p ps=5330.18u w=20u l=0.6u pre_layout=0 ng=2
X64 hgc pq hg vprog sg13_hv_pmos ad=6.8p pd=41.36u as=3.8p ps=20.76u w=20u l=0.45u pre_layout=0 ng=2
X352 pq pcol vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0 ng=1
X103 bf hold vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0 ng=1
X108 pq vprog vss rppd l=95u w=0.5u
X278 hold ren vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 ng=1
Cw0 bf hgc 1.3733e-13
Cw1 bf source 6.3067e-13
Cw2 hgc source 4.6778e-13
Cw3 pq vss 3.06876e-15
Cw4 pcol pq 9.591e-16
Cw5 bf vss 9.083e-14
Cw6 vdd vss 7.4998e-16
.ends column_program
