.subckt row_driver wl mode rd g vwl vdd vss

* INPUT INVERTERS
* A falling wl releases the output PMOS at once and wlb turns the pull-down on; a rising wl
* turns the row on through wld, one inverter later, so at every corner the last row falls
* before the next one rises.
xinp wlb wl vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xinn wlb wl vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u
xdlp wld wlb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u
xdln wld wlb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* LEVEL SHIFTER
* lv NMOS switches under hv cascodes whose gates sit at VDD, so p starts to fall once wld passes
* the lv threshold, and the lv devices never see more than VDD. In program the shifter must flip
* with vwl at vprog while its NMOS see only VDD, so its PMOS are small: xsp2 is 0.5u/1u, and
* xsp1, which must turn the output PMOS off when a programmed row falls, is 3u.
xsc1 p vdd ns1 vss sg13_hv_nmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u
xsl1 ns1 wld vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xsc2 q vdd ns2 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xsl2 ns2 wlb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsp1 p q vwl vwl sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xsp2 q p vwl vwl sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* READ PULL-UP
* In read, mode is low and vwl is VDD, so wl itself turns the output PMOS off; in program,
* mode sits at vwl and this path is open. xae is wide because its gate is static in a read, and
* only xau loads wl. In program xau is on, so wl's rising edge lifts p about 0.25 V above vwl
* through xau's gate for a nanosecond, before the shifter pulls p down.
xae pa mode vwl vwl sg13_hv_pmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xau p wl pa vwl sg13_hv_pmos w=120u l=0.45u ng=12 as=26.6p ad=22.8p ps=145.3u pd=124.6u

* OUTPUT STAGE
* The hv PMOS turns on only once p is within 0.15 V of vss at ss, -40 C, 0.9 V, and 240u brings
* the bit device's 0.45 pF gate to 95% of vwl 5.9 ns after the clock edge there; a wider one
* cost more supply current than it saved time. The read pull-down is an lv switch under an hv cascode, driven
* from the VDD domain, and outpulls the PMOS while p rises, so the row falls before the next one
* rises. rd, the cascode's gate, is low in program: there the output PMOS stays on with VSG at
* vprog until the shifter flips, and the read pull-down drew vwl down to 1.35 V at ff. The 8u
* device holds every unselected row and lets a programmed row fall once the PMOS is off.
xmp g p vwl vwl sg13_hv_pmos w=240u l=0.45u ng=24 as=49.4p ad=45.6p ps=269.9u pd=249.1u
xmc g rd ng vss sg13_hv_nmos w=480u l=0.45u ng=48 as=95p ad=91.2p ps=519u pd=498.2u
xmw g wlb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xml ng wlb vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=16.2p ad=14.4p ps=112.8u pd=57.6u

* Q CLAMP
* q is a small node, and the kick of xsl2's gate through ns2 took it 0.3 V below vss, which put
* p - q at vprog + 0.3 V on xsp1. 20 fF of MIM holds the kick under 0.1 V.
xcq q vss cap_cmim w=3.7u l=3.7u

* WIRE LOADS
cp p vss 5f
cg g vss 20f
.ends row_driver
