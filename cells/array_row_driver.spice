.subckt array_row_driver wl mode rd g vwl vdd vss

* INPUT INVERTERS
* The weak PMOS of the second stage slows the rise of wld, which turns the row on, so the last
* row falls before the next one rises. At 4u the row gap is 0.7 ns at ff, 1.32 V, 105 C.
xinp wlb wl vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12p ad=9.6p ps=83u pd=66.4u
xinn wlb wl vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xdlp wld wlb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; row gap
xdln wld wlb vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u

* LEVEL SHIFTER
* xsl1 outpulls xsp1 at VSG = vprog with only VDD on its gate, 32 to 1 against the 16-fuse
* driver's 30 to 1. xsl2 takes q down against xsp2 before a programmed row can fall. At 40u the
* row is below 0.3 V 15.7 ns after wl falls at ss, -40 C, against 17.0 ns at 20u. The fall of wlb
* through xsl2's overlap and that of p through xsp1 kick q below vss, so q carries about 290 fF of
* MIM, which holds xsp1's gate to vwl at 3.71 V at ff with vprog 3.6 V.
xsl1 p wld vss vss sg13_hv_nmos w=160u l=0.45u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u
xsl2 q wlb vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xsp1 p q vwl vwl sg13_hv_pmos w=5u l=0.45u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
xsp2 q p vwl vwl sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xcq q vss cap_cmim w=14u l=14u

* READ PULL-UP
* The follower from vdd lifts p first and the PMOS pair takes it the rest of the way to vwl. With
* the pair at a third and half of the output PMOS, a falling row's xmp takes 0.32 pC from vwl
* against its pull-down at tt.
xpu p wlb vdd vss sg13_hv_nmos w=120u l=0.45u ng=12 as=26.6p ad=22.8p ps=145.3u pd=124.6u
xau pa wld vwl vwl sg13_hv_pmos w=160u l=0.45u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u
xae p mode pa vwl sg13_hv_pmos w=240u l=0.45u ng=24 as=49.4p ad=45.6p ps=269.9u pd=249.1u

* OUTPUT STAGE
* 480u brings sixteen bit-device gates to 95% of vwl about 13 ns after the wl edge at ss,
* -40 C, 0.9 V. The first column select rises 20 ns after the edge, and each further 160u cut
* that by about 1.3 ns but cost 0.8 pC a row edge at tt.
* In program rd is low and xmw alone takes a programmed row down from vprog, about 23.5 pC, before
* vsel falls a cycle later. At 160u, with xsl2 at 20u, that took 23.4 ns at ss, -40 C. In a read
* xmw joins the cascoded pull-down, so that path is 320u over 64u.
xmp g p vwl vwl sg13_hv_pmos w=480u l=0.45u ng=48 as=95p ad=91.2p ps=519u pd=498.2u
xmc g rd ng vss sg13_hv_nmos w=320u l=0.45u ng=32 as=64.6p ad=60.8p ps=352.9u pd=332.2u
xml ng wlb vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=12p ad=9.6p ps=83u pd=66.4u
xmw g wlb vss vss sg13_hv_nmos w=320u l=0.45u ng=32 as=64.6p ad=60.8p ps=352.9u pd=332.2u

* WIRE LOADS
* The row line runs 16 x 30 um on Metal2 1 um wide, about 42 fF with its fringe, plus the
* crossings of the sixteen fuse lines and the drops to the gates. Its 50 ohm at wcs is left out.
* As four 12.5 ohm segments it delayed the far gate's 95% point by 0.2 ns at ss, -40 C.
cp p vss 20f
cg g vss 100f
.ends array_row_driver
