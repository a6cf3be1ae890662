.subckt prog_header pulse ren vsel ibias bf vwl vdd vprog vss

* FIRST STAGE
* Twenty copies of the clamp bias's 4.5u/0.45u diode, with its 1.5 kohm source rppd scaled to
* 75 ohm, so 10 uA into ibias gives 200 uA, which slews the header's gate in about 40 ns.
xm1 n2 ibias ns vss sg13_lv_nmos w=90u l=0.45u ng=20 as=28.8p ad=27p ps=121.2u pd=108u
xrs ns vss vss rppd w=20u l=5.5u

* ENABLE AND CASCODE
* The lv switch and mirror sit under an hv cascode, so they never see vprog.
xen n1 pulse n2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.5p ad=3p ps=26.5u pd=13.2u
xcas hg gc n1 vss sg13_hv_nmos w=800u l=0.45u ng=80 as=155.8p ad=152p ps=851.2u pd=830.4u

* CASCODE BIAS
* A replica of the cascode at its current density, on a replica of the clamp bias's diode, fed
* with about 10 uA from vwl, so n2 sits at the diode's own VGS. With the cascode's gate at VDD, n2 was 0.16 V at ss, -40 C,
* which cost the first stage 20% of its current; at ff it was 0.6 V, which added as much.
* vwl is vprog only in program mode, so the stack draws nothing with VDD absent and under
* 3 uA from vwl in a read.
xrgc vwl gc vss rppd w=0.5u l=480u
xcr gc gc nr vss sg13_hv_nmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xlr nr nr nrs vss sg13_lv_nmos w=4.5u l=0.45u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
xlrs nrs vss vss rppd w=1u l=5.5u

* SECOND STAGE
* 1:64 hv PMOS mirror onto bf, 1280 times ibias in all. 1600u/0.6u stays near saturation with 0.55 V across it, so a
* 300 ohm fuse takes 8 mA from vprog 3.0 V at 8 uA of ibias, and the longer channel holds a
* 100 ohm fuse at 15 mA with 12 uA and vprog 3.6 V.
xmd hg hg vprog vprog sg13_hv_pmos w=25u l=0.6u ng=1 as=9.5p ad=9.5p ps=50.76u pd=50.76u
xmh bf hg vprog vprog sg13_hv_pmos w=1600u l=0.6u ng=160 as=307.8p ad=304p ps=1682u pd=1661u

* OFF
* hg is pulled to vprog unless the pulse is on. po is held low by 200 kohm, so with VDD
* absent the header stays off.
xmo hg po vprog vprog sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xpn pq pulse vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrq vprog pq vss rppd w=0.5u l=190u
xpp po pq vprog vprog sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xro po vss vss rppd w=0.5u l=380u

* FUSE LINE HOLD
* With ren low and no row on, bf has no path to vss but leakage, and with vprog up it drifts to
* the balance of the header's leakage and the bit devices', about 2 V when hot; the first read
* then took that charge through its fuse. bf is held at vss unless a read or a program is on.
xhn1 hold ren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhn2 hold vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhp1 hm ren vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhp2 hold vsel hm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhold bf hold vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* WIRE LOADS
* hg runs over the header; bf leaves on the 6 um Metal3 of the fuse line
chg hg vss 40f
.ends prog_header
