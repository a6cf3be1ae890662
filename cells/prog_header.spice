.subckt prog_header pulse ibias bf vdd vprog vss

* FIRST STAGE
* Ten copies of the clamp bias's 4.5u/0.45u diode, with its 1.5 kohm source rppd scaled to
* 150 ohm, so 10 uA into ibias gives 100 uA.
xm1 n2 ibias ns vss sg13_lv_nmos w=45u l=0.45u ng=10 as=14.4p ad=13.5p ps=60.6u pd=54u
xrs ns vss vss rppd w=10u l=5.5u

* ENABLE AND CASCODE
* The hv cascode's gate sits at VDD, so n1 stays below VDD and the lv mirror never sees vprog.
* 400u keeps its VGS near 0.68 V at ss, -40 C, which leaves the mirror 0.2 V at VDD 0.9 V.
xen n1 pulse n2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=1.5p ps=13.2u pd=6.6u
xcas hg vdd n1 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=79.8p ad=76p ps=436u pd=415.2u

* SECOND STAGE
* 1:120 hv PMOS mirror onto bf. 750u/0.45u holds 12 mA near 0.7 V of overdrive, and leaves
* enough triode conductance for 8 mA into 300 ohm at vprog 3.0 V.
xmd hg hg vprog vprog sg13_hv_pmos w=6.25u l=0.45u ng=1 as=2.375p ad=2.375p ps=13.26u pd=13.26u
xmh bf hg vprog vprog sg13_hv_pmos w=750u l=0.45u ng=75 as=144.4p ad=144.4p ps=788.9u pd=788.9u

* OFF
* hg is pulled to vprog unless the pulse is on. po is held low by 200 kohm, so with VDD
* absent the header stays off.
xmo hg po vprog vprog sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xpn pq pulse vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrq vprog pq vss rppd w=0.5u l=190u
xpp po pq vprog vprog sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xro po vss vss rppd w=0.5u l=380u

* WIRE LOADS
* hg runs over the header; bf leaves on the 6 um Metal3 of the fuse line
chg hg vss 20f
.ends prog_header
