.subckt mirror vg x nwell eq eqb vdd vss

* MIRROR PAIR
* Gate and well tied through nwell, so the forward-biased source junction lowers |VT| by about 75 mV.
* 100u/0.45u in ten fingers holds about 120 uA in moderate inversion (IC near 3) at ss, -40 C, VSG 0.44 V.
xm1 vg vg vdd nwell sg13_lv_pmos w=100u l=0.45u ng=10 as=30p ad=30p ps=106u pd=106u
xm2 x vg vdd nwell sg13_lv_pmos w=100u l=0.45u ng=10 as=30p ad=30p ps=106u pd=106u

* EQUALISER
* X to VG from the decision to the next wordline edge; the PMOS sits in the VG well for a low VT.
* At slow, -40 C the switch is weak and leaves X about 0.1 V from VG when the next read starts.
xeqn x eq vg vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=10.4u pd=10.4u
xeqp x eqb vg nwell sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u

* WIRE LOADS
cvg vg vss 15f
cx x vss 10f
cnwell nwell vss 5f
.ends mirror
