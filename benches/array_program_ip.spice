* otter-fuse array program runs: supplies, clock, reset and mode for a program of fuse (1, 15), and the fuses
* Shared by the array's program and reset benches, which include it after the cells and the
* sequencer view and place the array as xip on these nodes:
* xip vdd 0 vprog clk rst_n prog addrh addrl addrl addrl addrh addrh addrh addrh ibias q0 ... q255 done
* benches/array_program_record.spice and array_program_write.spice record it.

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read the tolerance at 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* CLOCK, RESET AND MODE
* The digital 50 MHz clock (benches/clock.spice); prog and addr are static around the release;
* addr = 0xF1, row 1 of the far column 15
.include benches/clock.spice
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k
vprogh progs 0 {vdd}
rprog progs prog 1k
vaddr addrs 0 {vdd}
raddr addrs addrh 1k
vaddrlow addrl 0 0

* OPERATING POINT
* n2, between the header's lv stage and its cascode, floats on leakage while the pulse is off
* (cells/header_reference.spice). In the 16-fuse program bench at sf, -40 C, 8 uA, 300 ohm the operating point went singular
* on that node through both gmin steppings and source stepping, and ngspice fell back to a
* transient operating point, under which the digital clock's d_source never starts. A first
* guess near where n2 settles (0.52 to 0.73 V over the corners) lets gmin stepping converge;
* Newton starts from it and releases it, so the operating point is the circuit's own.
.nodeset v(xip.xheader.n2)=0.6

* FUSES
* Row 0 holds 0xA5C3 and row 1 its complement, bit c in column c, as in the read bench, so the
* walk after the pulse reads both fuse limits in every column. Fuse (1, 15) takes the pulse.
.param rprog=300   ; rows read 100 and 300 ohm
.param rfuse_0_0=1k rfuse_0_1=1k rfuse_0_2=300 rfuse_0_3=300 rfuse_0_4=300 rfuse_0_5=300 rfuse_0_6=1k rfuse_0_7=1k
.param rfuse_0_8=1k rfuse_0_9=300 rfuse_0_10=1k rfuse_0_11=300 rfuse_0_12=300 rfuse_0_13=1k rfuse_0_14=300 rfuse_0_15=1k
.param rfuse_1_0=300 rfuse_1_1=300 rfuse_1_2=1k rfuse_1_3=1k rfuse_1_4=1k rfuse_1_5=1k rfuse_1_6=300 rfuse_1_7=300
.param rfuse_1_8=300 rfuse_1_9=1k rfuse_1_10=300 rfuse_1_11=1k rfuse_1_12=1k rfuse_1_13=300 rfuse_1_14=1k rfuse_1_15={rprog}

* PROGRAM CHARGE
* The charge that vprog delivers while the pulse is on, in nC. The deck that includes this file
* opens the bench fuse once it passes 75% of the pulse's length at 8 mA.
bcharge 0 charge i='-i(vprog) * (v(xip.pulse) > 0.5 * vdd)'
ccharge charge 0 1n
rcharge charge 0 1e12
