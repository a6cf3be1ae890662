* fingers, extracted by Magic
.subckt fingers nd ng ns pd pg ps vdd vss
X0 nd ng ns vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0
X1 ns ng nd vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X2 nd ng ns vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X3 ns ng nd vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X4 nd ng ns vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X5 ns ng nd vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X6 nd ng ns vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X7 ns ng nd vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0
X8 pd pg ps vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=2.125p ps=13.18u w=6.25u l=0.45u pre_layout=0
X9 ps pg pd vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
X10 pd pg ps vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
X11 ps pg pd vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
X12 pd pg ps vdd sg13_lv_pmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
X13 ps pg pd vdd sg13_lv_pmos ad=2.125p pd=13.18u as=1.1875p ps=6.63u w=6.25u l=0.45u pre_layout=0
Cw0 nd ns 1.5e-15
.ends fingers
