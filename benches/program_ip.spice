* otter-fuse program runs: supplies, clock, reset and mode for a program of row 1, and the fuses
* Shared by the program bench, the reset bench and the recorded full-length program, which
* include it after the cells and the sequencer view and place the IP as xip on these nodes:
* xip vdd 0 vprog clk rst_n prog addr0 addr1 addr1 addr1 ibias q0 ... q15 done
* benches/program_record.spice and program_write.spice, or program_rows_record.spice and
* program_rows_write.spice for the program bench's IP, record it.

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read the tolerance at 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* CLOCK, RESET AND MODE
* The digital 50 MHz clock (benches/clock.spice); prog and addr are static around the release;
* addr = 1
.include benches/clock.spice
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k
vprogh progs 0 {vdd}
rprog progs prog 1k
vaddr addrs 0 {vdd}
raddr addrs addr0 1k
vaddrlow addr1 0 0

* OPERATING POINT
* n2, between the header's lv stage and its cascode, floats on leakage while the pulse is off
* (cells/header_reference.spice). At sf, -40 C, 8 uA, 300 ohm the operating point went singular
* on that node through both gmin steppings and source stepping, and ngspice fell back to a
* transient operating point, under which the digital clock's d_source never starts. A first
* guess near where n2 settles (0.52 to 0.73 V over the corners) lets gmin stepping converge;
* Newton starts from it and releases it, so the operating point is the circuit's own.
.nodeset v(xip.xheader.xreference.n2)=0.6

* FUSES
* Row 1 takes the pulse; its neighbours are unprogrammed and must stay so.
.param rprog=300   ; rows read 100 and 300 ohm
.param rfuse0=300 rfuse1={rprog} rfuse2=300 rfuse3=1k
.param rfuse4=300 rfuse5=300 rfuse6=1k rfuse7=300
.param rfuse8=300 rfuse9=1k rfuse10=300 rfuse11=300
.param rfuse12=1k rfuse13=300 rfuse14=300 rfuse15=1k

* PROGRAM CHARGE
* The charge that vprog delivers while the pulse is on, in nC. The deck that includes this file
* opens the bench fuse once it passes 90% of the pulse's length at 8 mA, so the fuse opens inside
* the pulse over the whole 8 to 16 mA window.
bcharge 0 charge i='-i(vprog) * (v(xip.pulse) > 0.5 * vdd)'
ccharge charge 0 1n
rcharge charge 0 1e12
