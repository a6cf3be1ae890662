* The idle view of views_column_program.spice as otter_fuse/views.py writes it, but for the pass
* device X64, twice as wide as the cell's
.subckt column_program_idle pcol ren hg bf source vdd vprog vss
xoutput bf hgc source source sg13_hv_pmos ad=228p pd=1245.6u as=222p ps=1230.4u w=1200u l=0.6u pre_layout=0 ng=120
X64 hgc pq hg vprog sg13_hv_pmos ad=6.8p pd=41.36u as=3.8p ps=20.76u w=40u l=0.45u pre_layout=0 ng=2
X352 pq pcol vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0 ng=1
X103 bf hold vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0 ng=1
X278 hold ren vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 ng=1
X108 pq vprog vss rppd l=95u w=0.5u
C0 bf hgc 1.3733e-13
C1 bf source 6.3067e-13
C2 hgc source 4.6778e-13
C3 pq vss 3.06876e-15
C4 pcol pq 9.591e-16
C5 bf vss 9.083e-14
C6 vdd vss 7.4998e-16
.ends column_program_idle
