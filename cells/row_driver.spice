.subckt row_driver wl mode rd g vwl vdd vss

* INPUT INVERTERS
* wl drives only this inverter, so no node of the vwl domain hangs on the sequencer's wire. The
* weak PMOS of the second stage slows the rise of wld, which turns the row on, and leaves its fall
* fast, so at every corner the last row falls before the next one rises.
xinp wlb wl vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xinn wlb wl vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xdlp wld wlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdln wld wlb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* LEVEL SHIFTER
* hv inputs straight from the VDD domain. xsl1 must outpull xsp1 at VSG = vprog with only VDD on
* its gate, and 60u against 2u flips it in 5 ns at ss, -40 C. xsp1 pulls p to vwl when a
* programmed row falls. The 40 fF MIM on q holds the kick of p's fall through xsp1's gate, which
* took q 0.4 V below vss without it.
xsl1 p wld vss vss sg13_hv_nmos w=60u l=0.45u ng=6 as=15.2p ad=11.4p ps=83.04u pd=62.28u
xsl2 q wlb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xsp1 p q vwl vwl sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xsp2 q p vwl vwl sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xcq q vss cap_cmim w=5.2u l=5.2u

* READ PULL-UP
* A falling row lifts p through the NMOS follower from vdd first, which is four times stronger
* than an hv PMOS at VSG = VDD, and the PMOS pair takes p the rest of the way to vwl. Above VDD
* the follower is off, so in program it never joins vwl to vdd. xau sits on vwl's side, so in
* program its gate couples wld to vwl only, and p hangs on xae, whose gate is static.
xpu p wlb vdd vss sg13_hv_nmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xau pa wld vwl vwl sg13_hv_pmos w=60u l=0.45u ng=6 as=15.2p ad=11.4p ps=83.04u pd=62.28u
xae p mode pa vwl sg13_hv_pmos w=100u l=0.45u ng=10 as=22.8p ad=19p ps=124.6u pd=103.8u

* OUTPUT STAGE
* 160u brings the bit device's gate to 95% of vwl 6.4 ns after the clock edge at ss, -40 C, 0.9 V.
* The follower cuts the PMOS's current within a few hundred ps of a falling row, so the read
* pull-down need not outpull it for long, and 240u over 48u puts less junction charge on g. rd is
* low in program, where the 8u device holds every unselected row and lets a programmed row fall
* once p is up.
xmp g p vwl vwl sg13_hv_pmos w=160u l=0.45u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u
xmc g rd ng vss sg13_hv_nmos w=240u l=0.45u ng=24 as=49.4p ad=45.6p ps=269.9u pd=249.1u
xml ng wlb vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=9p ad=7.2p ps=63u pd=50.4u
xmw g wlb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* WIRE LOADS
cp p vss 5f
cg g vss 20f
.ends row_driver
