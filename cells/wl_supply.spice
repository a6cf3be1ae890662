.subckt wl_supply vsel mode vwl vdd vprog vss

* SELECT INVERTER
* 8u/4u, so the kick of mode through the gates it drives stays within 0.1 V of the rails
xinp vselb vsel vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=10.4u pd=5.2u
xinn vselb vsel vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* VDD SWITCH
* Its well is on vwl, its higher terminal in both modes, so a read with vprog up sees no body bias.
* Each read draws about 1.3 pC from vwl, into the bit device's gate and the driver's PMOS gate,
* and an hv PMOS at VSG 0.9 V is weak at ss, -40 C, so 800u keeps vwl within 10 mV of VDD.
xsd vwl mode vdd vwl sg13_hv_pmos w=800u l=0.45u ng=80 as=155.8p ad=152p ps=851.2u pd=830.4u

* MODE
* mode is the VDD switch's gate: 0 in read, vwl in program. The inverter is ratioed on purpose.
* Back from program its PMOS outpulls the NMOS while vwl is well above VDD, so the VDD switch
* stays off while the NMOS drains vwl, and turns on only once vwl is near VDD.
xmp mode vselb vwl vwl sg13_hv_pmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmn mode vselb vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* VPROG SWITCH WELL
* nw is the higher of vprog and vwl. In program vwl equals vprog and both are off, so a third
* switch, on whenever the vprog switch is, holds nw against the gate's pull-up.
xw3 nw gp vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw1 nw vwl vprog nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xw2 nw vprog vwl nw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* VPROG SWITCH
xsp vwl gp vprog nw sg13_hv_pmos w=40u l=0.45u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u

* VPROG SWITCH GATE
* Held at nw by 200 kohm, and by the MIM on a fast vprog ramp, so the switch is off with VDD
* absent. It is pulled down only once mode is high, which makes the switch break before make.
xrgp nw gp vss rppd w=0.5u l=380u
xcgp nw gp cap_cmim w=6u l=6u
xgn1 gp vsel ngs vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xgn2 ngs mode vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* DECOUPLING
* supplies the charge of a bit device's gate at each read, so vwl droops by about 50 mV
xcw vwl vss cap_cmim w=70u l=70u

* WIRE LOADS
cvwl vwl vss 60f
.ends wl_supply
