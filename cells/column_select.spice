.subckt column_select bl bf col ren vdd vss

* COLUMN SELECT
xms bl bf cs vss column_switch

* DELAYED ENABLE
* The delay sits on nr, the NAND of col and ren, which falls through the weak 0.5u/0.5u stack
* and rises at once through either PMOS. en is nr inverted by a strong stage, so the select
* turns on only after the delay but turns off as soon as col falls, and the selects break before
* they make. The kick of n through the gates of the NAND's en devices lands on a held node, not
* on the delay: en stays under 1.36 V at ff, 1.32 V.
xrp1 nr col vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrp2 nr ren vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrn1 nr ren rm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u    ; turn-on delay
xrn2 rm col vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; turn-on delay
xep en nr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u       ; holds en against the kick
xen en nr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* GATE DRIVER
* The col PMOS of the NAND and the output NMOS form the turn-off path, so they are the strong
* devices. The en NMOS is 2u, half the col NMOS, to halve its coupling into en. The output PMOS
* is 16u, which takes cs, about 0.5 pF with the gate of Ms_c, to 90% of VDD about 1.7 ns after
* col at ss, -40 C, 0.9 V.
xnp1 n col vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnp2 n en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnn1 n en nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnn2 nm col vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xop cs n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xon cs n vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
.ends column_select
