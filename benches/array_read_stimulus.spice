* otter-fuse array read runs: supplies, clock and reset for a read walk, and the fuses of rows 0 and 1
* Shared by the array's read bench and its comparison of the reduced array with the whole one.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg

* CLOCK AND RESET
* The digital 50 MHz clock (benches/clock.spice). Reset is released after the first clock edge,
* because a release ahead of it left the co-simulated sequencer with no outputs.
.include benches/clock.spice
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k
vprogn prog 0 0
vaddr addr 0 0

* FUSES
* row 0 holds 0xA5C3 and row 1 its complement, bit c in column c, 1 kohm programmed and
* 300 ohm not, so every column reads both fuse limits
.param rfuse_0_0=1k rfuse_0_1=1k rfuse_0_2=300 rfuse_0_3=300 rfuse_0_4=300 rfuse_0_5=300 rfuse_0_6=1k rfuse_0_7=1k
.param rfuse_0_8=1k rfuse_0_9=300 rfuse_0_10=1k rfuse_0_11=300 rfuse_0_12=300 rfuse_0_13=1k rfuse_0_14=300 rfuse_0_15=1k
.param rfuse_1_0=300 rfuse_1_1=300 rfuse_1_2=1k rfuse_1_3=1k rfuse_1_4=1k rfuse_1_5=1k rfuse_1_6=300 rfuse_1_7=300
.param rfuse_1_8=300 rfuse_1_9=1k rfuse_1_10=300 rfuse_1_11=1k rfuse_1_12=1k rfuse_1_13=300 rfuse_1_14=1k rfuse_1_15=300
