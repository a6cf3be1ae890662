.subckt header_reference pulse ren vsel ibias hg hold vwl vdd vprog vss

* REFERENCE
* In program mode the header takes ibias from the clamp bias's 2 um2 diode. Each of its two
* stacks is eight 160u/1u devices in series: at L = 1u the threshold is about 90 mV under that
* of the 0.45u diode, so the stack carries 85 to 93% of ibias, and the series stack cuts the
* copy's drain sensitivity from about 45%/V (one 8u device) to 8%/V.
xsr ref vsel ibias vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
xsg rg vsel ibias vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
xref1 ref rg rs1 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref2 rs1 rg rs2 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref3 rs2 rg rs3 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref4 rs3 rg rs4 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref5 rs4 rg rs5 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref6 rs5 rg rs6 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref7 rs6 rg rs7 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xref8 rs7 rg vss vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy1 pa rg cs1 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy2 cs1 rg cs2 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy3 cs2 rg cs3 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy4 cs3 rg cs4 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy5 cs4 rg cs5 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy6 cs5 rg cs6 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy7 cs6 rg cs7 vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u
xcopy8 cs7 rg vss vss sg13_lv_nmos w=160u l=1u ng=16 as=27p ad=24p ps=185.4u pd=164.8u

* REFERENCE PRECHARGE
* The stacks' gates hold about 12 pF, which ibias alone would charge in 500 ns. While the IP is
* idle they follow ibias through 200 kohm, so vsel finds them at the clamp bias's voltage. The
* path opens in a read, because its charging current would pull VC down by about 4 mV.
xrpre ibias rp vss rppd w=0.5u l=385u
xpre rp hold rg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS STAGE
* 1:5 from VDD, where lv PMOS moves only about 5%/V with its drain against 20 to 90%/V for lv NMOS
* The wells sit on vp. On vdd, vp's rise at vsel kicked nb 80 mV below vss.
xinvn vselb vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvp vselb vsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsp vp vselb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
xpa pa pa vp vp sg13_lv_pmos w=12u l=3u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xpb nb pa vp vp sg13_lv_pmos w=60u l=3u ng=5 as=10.8p ad=10.8p ps=73.8u pd=73.8u

* NMOS STAGE
* 1:8.46 into the cascode, which centres the program current in 8 to 16 mA over mismatch at both
* ends of the window for both IPs, slow and fast, both at -40 C. At 1:8.2 the least sample at
* slow was only 3.2% over 8 mA, and at 1:8.6 the most at fast, -40 C was 4.4% under 16 mA.
* The pulse switch sits in the output's source, so nb stays settled while the pulse is off. A
* like switch under the diode was dropped, because the output's turn-on kicked its source 0.1 V
* below vss with vsel on its gate.
xnb nb nb vss vss sg13_lv_nmos w=20u l=5u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
xnc n2 nb ncs vss sg13_lv_nmos w=169.2u l=5u ng=16 as=28.56p ad=25.38p ps=195.66u pd=173.92u
xen ncs pulse vss vss sg13_lv_nmos w=160u l=0.13u ng=16 as=27p ad=24p ps=185.4u pd=164.8u

* CASCODE
* The lv stage sits under an hv cascode, so it never sees vprog. Its gate comes from a replica of
* the cascode and the diode at their current densities, fed with about 7 uA from vwl, so n2
* sits near the diode's own VGS. The stack always conducts, so gc never follows vwl up while
* vwl returns from vprog, and it draws under 1 uA from vwl in a read.
* While the pulse is off, n2 floats up to about 1.36 V at fast, which is what turns the cascode
* off. Holding n2 low instead drew current from vprog through xmo.
xcas hg gc n2 vss sg13_hv_nmos w=800u l=0.45u ng=80 as=155.8p ad=152p ps=851.2u pd=830.4u
xrgc vwl gc vss rppd w=0.5u l=480u
xcr gc gc nr vss sg13_hv_nmos w=14u l=0.45u ng=2 as=5.32p ad=2.66p ps=29.52u pd=14.76u
xlr nr nr nrs vss sg13_lv_nmos w=3u l=5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xlrs nrs vss vss rppd w=1u l=4u   ; lifts nr as the pulse switch lifts the output's source

* MIRROR DIODE
* The diode of the 1:30 hv PMOS mirror. Its outputs stand outside this cell, on hg, and every
* output's source must sit on the diode's own vprog node, because the copy falls by about 0.7%
* for each mV that an output's source sits under the diode's. Each instance has its own length
* draw of about 0.5%, so the diode is split in four.
xmd1 hg hg vprog vprog sg13_hv_pmos w=30u l=0.6u ng=3 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xmd2 hg hg vprog vprog sg13_hv_pmos w=30u l=0.6u ng=3 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xmd3 hg hg vprog vprog sg13_hv_pmos w=30u l=0.6u ng=3 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xmd4 hg hg vprog vprog sg13_hv_pmos w=30u l=0.6u ng=3 as=7.6p ad=7.6p ps=41.52u pd=41.52u

* OFF
* hg is pulled to vprog unless the pulse is on. po is held low by 200 kohm, so with VDD
* absent the header stays off.
xmo hg po vprog vprog sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xpn pq pulse vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrq vprog pq vss rppd w=0.5u l=190u
xpp po pq vprog vprog sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xro po vss vss rppd w=0.5u l=380u

* HOLD ENABLE
* hold = NOR(ren, vsel), in lv logic on vdd. It opens the reference precharge and drives the
* fuse-line hold wherever the header's output sits.
xhn1 hold ren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhn2 hold vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhp1 hm ren vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhp2 hold vsel hm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* WIRE LOADS
* rg runs over the reference
crg rg vss 40f
.ends header_reference
