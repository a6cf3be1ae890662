.subckt strongarm inp inn nwell clk outp outn vdd vss

* STROBE INVERTER
* xckn is 2u so that clkb falls sooner after sae, which releases the reset and opens the tail
xckn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.4u pd=2.8u
xckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TAIL
* wide, so the input pair keeps nearly all of VDD - VG at 0.9 V
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=10.4u pd=10.4u

* INPUT PAIR
* In the VG-tied well, so its VT drops with the mirror's. A higher inp starves its own side, so
* on a read above the trip inn alone charges dn and outp, at VSG(M1) and about 1 uA per um at
* ss, -40 C. L stays at 0.25u, where the halo VT is lowest (0.13u carries about a third as
* much). Kickback bounds the width. While the 800 ohm read decides, X is pulled 22 mV towards
* VG at 16u and 31 mV at 24u, about half of its 64 mV, which bought only 0.24 ns more.
xinp dp inp tail nwell sg13_lv_pmos w=16u l=0.25u ng=8 as=3.6p ad=3.0p ps=23.6u pd=19u
xinn dn inn tail nwell sg13_lv_pmos w=16u l=0.25u ng=8 as=3.6p ad=3.0p ps=23.6u pd=19u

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
