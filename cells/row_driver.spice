.subckt row_driver wl mode g vwl vdd vss

* INPUT INVERTERS
* wlb turns the row off and wld turns it on, one inverter later, so at every corner the last
* row falls before the next one rises.
xinp wlb wl vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xinn wlb wl vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u
xdlp wld wlb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u
xdln wld wlb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* LEVEL SHIFTER
* lv NMOS switches under hv cascodes whose gates sit at VDD, so p starts to fall once wld passes
* the lv threshold, and the lv devices never see more than VDD. In program the shifter must flip
* with vwl at vprog while its NMOS see only VDD, so the cross-coupled PMOS are 0.5u/1u.
xsc1 p vdd ns1 vss sg13_hv_nmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u
xsl1 ns1 wld vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xsc2 q vdd ns2 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xsl2 ns2 wlb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsp1 p q vwl vwl sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xsp2 q p vwl vwl sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* READ PULL-UP
* In read mode is low and vwl is VDD, so wld itself turns the output PMOS off; in program
* mode sits at vwl and this path is open.
xae pa mode vwl vwl sg13_hv_pmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u
xau p wld pa vwl sg13_hv_pmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u

* OUTPUT STAGE
* The hv PMOS turns on only once p is within 0.15 V of vss at ss, -40 C, 0.9 V, and 320u charges
* the bit device's 0.45 pF gate in about 1.5 ns from there. The pull-down is an lv switch under
* an hv cascode like the shifter's, driven from the VDD domain, and outpulls the PMOS while p
* rises, so the row falls before the next one rises.
xmp g p vwl vwl sg13_hv_pmos w=320u l=0.45u ng=32 as=64.6p ad=60.8p ps=352.9u pd=332.2u
xmc g vdd ng vss sg13_hv_nmos w=480u l=0.45u ng=48 as=95p ad=91.2p ps=519u pd=498.2u
xml ng wlb vss vss sg13_lv_nmos w=96u l=0.13u ng=16 as=16.2p ad=14.4p ps=112.8u pd=57.6u

* Q CLAMP
* q is a small node, and the kick of xsl2's gate through ns2 took it 0.3 V below vss, which put
* p - q at vprog + 0.3 V on xsp1. 20 fF of MIM holds the kick under 0.1 V.
xcq q vss cap_cmim w=3.7u l=3.7u

* WIRE LOADS
cp p vss 5f
cg g vss 20f
.ends row_driver
