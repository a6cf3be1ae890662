.subckt wl_supply vsel mode rd vwl vdd vprog vss

* SELECT INVERTER
* vselb starts the drain of vwl back from program. It is held low while the vprog switch still
* conducts, so the drain never takes current from vprog, and vwl leaves vprog only once the
* switch is off.
xinp vselb vsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinn vselb vsel vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xho vselb vprog_on vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* READ ENABLE
* rd gates the row drivers' read pull-downs. It is the NOR of vsel and mode, so back from program
* it rises only once mode has fallen, after the programmed row has fallen and vwl has left vprog.
* Released with vsel, as a reset does, the read pull-down of a row still at vprog drew vwl to
* 2.1 V in 4 ns at ff, and the VDD switch turned on with the vprog switch still on. The hv PMOS
* sees VSG = VDD only, so it is 480u, which lifts the 16 cascode gates in about 30 ns at ss, -40 C.
* Its well is on vwl and xrpc holds rdp at vss in program. With the well on VDD its gate, on mode,
* coupled about 1 pF of the rise of vwl into VDD.
xrpl rdp vsel vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.4p ad=3.6p ps=31.8u pd=15.6u
xrph rd mode rdp vwl sg13_hv_pmos w=480u l=0.45u ng=48 as=95p ad=91.2p ps=519u pd=498.2u
xrpc rdp vsel vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrnl rd vsel vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.6p ad=1.8p ps=15.6u pd=7.8u
xrnh rd mode vss vss sg13_hv_nmos w=60u l=0.45u ng=6 as=15.2p ad=11.4p ps=83.04u pd=62.28u

* VDD SWITCH
* Its well is on vwl, its higher terminal in both modes, so a read with vprog up sees no body bias.
* Each read draws about 1.3 pC from vwl, into the bit device's gate and the driver's PMOS gate,
* and an hv PMOS at VSG 0.9 V is weak at ss, -40 C, so 800u keeps vwl within 35 mV of VDD.
* Its gate follows mode through 10 kohm. Back from program it turned on in 1 ns at ff, and the
* snap of vwl kicked every wordline 0.11 V below vss through the read pull-ups' gates.
xrsg mode sdg vss rppd w=0.5u l=19u
xsd vwl sdg vdd vwl sg13_hv_pmos w=800u l=0.45u ng=80 as=155.8p ad=152p ps=851.2u pd=830.4u

* VDD SWITCH GATE HOLD
* In program xsu ties the switch's gate to vwl, its source once vwl is above VDD, so the gate
* keeps up with the rise of vwl. Through the 10 kohm alone it lagged 0.25 V behind at sf.
xsu sdg rd vwl vwl sg13_hv_pmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u

* VDD SWITCH SENSE
* A 200th of the VDD switch into 400 kohm, so vdd_on falls only once the switch would carry under
* about 0.2 mA at VSD = VDD. The resistor returns to idle, which is high in read, so the sense
* draws nothing outside the entry into program.
xds vdd_on sdg vdd vwl sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xrds vdd_on idle vss rppd w=0.5u l=770u

* MODE
* mode drives the VDD switch's gate: 0 in read, vwl in program. Back from program rd stays low,
* so xmp holds mode at vwl while xmn drains both, and mode falls only once vwl is below VDD. The
* VDD switch then turns on with vwl under VDD, so no charge flows into VDD. vwl carries about
* 25 pF there, its MIM, the mode line to 16 read pull-ups and the drivers' gates. The 60u NMOS
* brings it down from vprog 3.6 V in about 80 ns at ss, -40 C. At 120u the fall took 8 ns at ff
* and kicked wl0 0.09 V below vss through the read pull-ups' gates.
xmp mode rd vwl vwl sg13_hv_pmos w=240u l=0.45u ng=24 as=49.4p ad=45.6p ps=269.9u pd=249.1u
xmn mode vselb vss vss sg13_hv_nmos w=60u l=0.45u ng=6 as=15.2p ad=11.4p ps=83.04u pd=62.28u

* VPROG SWITCH WELL
* nw is the higher of vprog and vwl. In program vwl equals vprog and both are off, so a third
* switch, on whenever the vprog switch is, holds nw against the gate's pull-up.
xw3 nw gp vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw1 nw vwl vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw2 nw vprog vwl nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* VPROG SWITCH
* vwl carries no DC current in program, so the switch need only charge its 25 pF. The rise of vwl
* couples about 0.6 pF into VDD through the VDD switch, so 8u holds it to 0.14 V/ns at sf and
* 0.18 V/ns at ff, where the IP's own draw from VDD still exceeds the coupled current. At 40u it
* rose at 0.33 V/ns at sf.
xsp vwl gp vprog nw sg13_hv_pmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* VPROG SWITCH SENSE
* An eighth of the vprog switch into 200 kohm, so vprog_on stays above an hv threshold until the
* switch carries under about 25 uA. It holds vselb low against xinp until then.
xvs vprog_on gp vprog nw sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrv vprog_on vss vss rppd w=0.5u l=385u

* VPROG SWITCH GATE
* Held at nw by 100 kohm, and by the MIM on a fast vprog ramp, so the switch is off with VDD
* absent. pull, the NOR of idle and vdd_on, takes it down only once vsel is high and the sense
* shows the VDD switch off, so the switches break before they make. One NMOS does it, because
* the series node of a two-device stack floated 0.16 V under vss and gave 3.76 V across the top.
* vdd_on drives the outer PMOS, so the fall of pull does not kick it under vss.
xrgp nw gp vss rppd w=0.5u l=190u
xcgp nw gp cap_cmim w=6u l=6u
xidp idle vsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xidn idle vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpp1 pullp vdd_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpp2 pull idle pullp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* pullp floats while both PMOS are off, and vdd_on's rise at the return lifted it to 1.416 V at
* ff, -40 C, across xpp2; 400 kohm to vdd holds it there.
xrpp pullp vdd vss rppd w=0.5u l=770u
xpn1 pull idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpn2 pull vdd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgn gp pull vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* DECOUPLING
* 3.7 pF takes the first nanosecond of each read's charge; more would slow the return from vprog
xcw vwl vss cap_cmim w=50u l=50u

* WIRE LOADS
cvwl vwl vss 60f
crd rd vss 40f
.ends wl_supply
