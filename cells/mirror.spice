.subckt mirror vg x nwell vdd vss

* MIRROR PAIR
* Gate and well tied through nwell, so the forward-biased source junction lowers |VT| by about 75 mV.
* 100u/0.45u in sixteen fingers holds about 77 uA in moderate inversion (IC near 2) at ss, -40 C, VSG 0.43 V.
xm1 vg vg vdd nwell sg13_lv_pmos w=100u l=0.45u ng=16 as=30p ad=30p ps=106u pd=106u
xm2 x vg vdd nwell sg13_lv_pmos w=100u l=0.45u ng=16 as=30p ad=30p ps=106u pd=106u

* X LOAD
* About 22 kohm from X to VG brings the time constant of X near 1 ns at ss, -40 C, so X settles
* from either rail in the 5 ns that the hv wordline leaves it before the strobe, and the read
* does not depend on the previous bit. It carries no current at the trip, where X equals VG.
xrload x vg vss rppd w=0.5u l=43u
.ends mirror
