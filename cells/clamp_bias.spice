.subckt clamp_bias ibias ren vc bl vdd vss

* REPLICA DIODE
* 4.5u/0.45u carries 10 uA at the clamps' current density, so VGS tracks theirs
xdiode ibias ibias nrep vss sg13_lv_nmos w=4.5u l=0.45u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
* 1.5 kohm holds the bitline near 38 mV at the trip with 10 uA. Its drop follows ibias, and the
* first cut's 4.1 kohm let an open fuse reach 0.107 V at 12 uA, slow, 105 C.
xrrep nrep vss vss rppd w=1u l=5.5u

* CLAMP GATE
* VC stays biased while ren is low. The 1 pF MIM holds it against the kick of X through the
* clamps' Cgd, which otherwise lifted bl by 20 mV at fast; it charges once, at power-up.
xrvc ibias vc vss rppd w=1u l=3.7u
* 45u by 15u, so the MIM spans the bias and the bleeds and the core stays as low as its logic
xcvc vc vss cap_cmim w=45u l=15u

* BITLINE HOLD
* bl is held at vss while ren is low, so no row sees a floating bitline
xinvn renb ren vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvp renb ren vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xoffbl bl renb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends clamp_bias
