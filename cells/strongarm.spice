.subckt strongarm inp inn nwell clk outp outn vdd vss

* STROBE INVERTER
xckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TAIL
* wide, so the input pair keeps nearly all of VDD - VG at 0.9 V
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=10.4u pd=10.4u

* INPUT PAIR
* In the VG-tied well, so its VT drops with the mirror's; 4u/0.25u keeps kickback onto X small.
* A higher inp starves its own side, so outp rises on the inn side.
xinp dp inp tail nwell sg13_lv_pmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xinn dn inn tail nwell sg13_lv_pmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* LATCH
xlpp outn outp dp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlpn outp outn dn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xlnp outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlnn outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RESET
xrdp dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrdn dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends strongarm
