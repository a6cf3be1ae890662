.subckt wl_supply vsel mode rd vwl vdd vprog vss

* SELECT INVERTER
* rd, high in read, gates the row drivers' read pull-downs, 16 cascode gates of about 1.1 pF,
* so the inverter is 24u/12u, which also holds rd against the kick of mode.
xinp rd vsel vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xinn rd vsel vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u

* VDD SWITCH
* Its well is on vwl, its higher terminal in both modes, so a read with vprog up sees no body bias.
* Each read draws about 1.3 pC from vwl, into the bit device's gate and the driver's PMOS gate,
* and an hv PMOS at VSG 0.9 V is weak at ss, -40 C, so 800u keeps vwl within 35 mV of VDD.
* Its gate follows mode through 10 kohm. Back from program it turned on in 1 ns at ff, and the
* snap of vwl kicked every wordline 0.11 V below vss through the read pull-ups' gates.
xrsg mode sdg vss rppd w=0.5u l=19u
xsd vwl sdg vdd vwl sg13_hv_pmos w=800u l=0.45u ng=80 as=155.8p ad=152p ps=851.2u pd=830.4u

* MODE
* mode drives the VDD switch's gate: 0 in read, vwl in program. The inverter is ratioed on purpose.
* Back from program its PMOS outpulls the NMOS while vwl is well above VDD, so the VDD switch
* stays off while the NMOS drains vwl, and turns on only once vwl is near VDD. vwl carries about
* 25 pF there, its MIM, the mode line to 16 read pull-ups and the drivers' gates, so the NMOS is
* 60u and brings it back in about 100 ns at ss, -40 C.
xmp mode rd vwl vwl sg13_hv_pmos w=240u l=0.45u ng=24 as=49.4p ad=45.6p ps=269.9u pd=249.1u
xmn mode rd vss vss sg13_hv_nmos w=60u l=0.45u ng=6 as=15.2p ad=11.4p ps=83.04u pd=62.28u

* VPROG SWITCH WELL
* nw is the higher of vprog and vwl. In program vwl equals vprog and both are off, so a third
* switch, on whenever the vprog switch is, holds nw against the gate's pull-up.
xw3 nw gp vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw1 nw vwl vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw2 nw vprog vwl nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* VPROG SWITCH
xsp vwl gp vprog nw sg13_hv_pmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u

* VPROG SWITCH GATE
* Held at nw by 100 kohm, and by the MIM on a fast vprog ramp, so the switch is off with VDD
* absent. It is pulled down only once the VDD switch's gate is high, so the switches break
* before they make.
xrgp nw gp vss rppd w=0.5u l=190u
xcgp nw gp cap_cmim w=6u l=6u
xgn1 gp vsel ngs vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xgn2 ngs sdg vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* DECOUPLING
* 3.7 pF takes the first nanosecond of each read's charge; more would slow the return from vprog
xcw vwl vss cap_cmim w=50u l=50u

* WIRE LOADS
cvwl vwl vss 60f
.ends wl_supply
