* fingers, extracted by Magic
.subckt fingers d g s dp gp sp hd hg hs vdd vss
X0 d g s vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X4 dp gp sp vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=2.125p ps=13.18u w=6.25u l=0.45u pre_layout=0
X5 sp gp dp vdd sg13_lv_pmos ad=2.125p pd=13.18u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
X6 hd hg hs vss sg13_hv_nmos ad=3.8p pd=20.38u as=4.4p ps=24.4u w=20u l=0.45u pre_layout=0
X7 hs hg hd vss sg13_hv_nmos ad=4.4p pd=24.4u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X10 d gp s vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X11 d g s vss sg13_lv_nmos ad=0.6p pd=3.38u as=0.6p ps=3.38u w=3u l=0.45u pre_layout=0
X12 d g s vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X13 d g s vdd sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X14 g vss vss rppd l=3.6u w=1u
X15 d g vss rppd l=3.6u w=1u
Cw0 d s 1.5e-15
Cw1 g vss 2e-16
Cw2 hd hs 3.3e-16
Rfloat0 net_1_2 0 1e15
.ends fingers
