otter-fuse gates bench: power-up walks of 0xA5C3 and its complement through the sequencer's kit cells on transistors

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include build/gates/otter_fuse_seq.spice

* SOLVER
* KLU, because Sparse 1.3 took 180 s to factor the matrix over the first 3 ns at slow, -40 C,
* where KLU took 0.25 s. The read bench, without the kit cells, does not need it.
.option klu

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib 0 ibias dc 10u
rib ibias 0 1meg

* CLOCK AND RESET
* The stimulus of the read bench: 50 MHz with 100 ps edges through 1 kohm, reset released
* at 25 ns, and a second walk from a reset at 440 ns, released at 465 ns.
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd} 440n {vdd} 440.1n 0 465n 0 465.1n {vdd})
rrst rsts rst_n 1k

* FUSES
* programmed 1 kohm, unprogrammed 300 ohm, bit k on row k
.param rfuse0=1k rfuse1=1k rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=1k rfuse7=1k
.param rfuse8=1k rfuse9=300 rfuse10=1k rfuse11=300
.param rfuse12=300 rfuse13=1k rfuse14=300 rfuse15=1k

* IP
xip vdd 0 clk rst_n ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse

.control
set wr_singlescale
set wr_vecnames
save v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* COMPLEMENT
* The fuses are rewritten while reset is held between the walks. The run stops and resumes,
* as in the read bench, so both walks share one transient.
stop when time = 450n
tran 0.5n 880n
alter r.xip.xcolumn.rf0 = 300
alter r.xip.xcolumn.rf1 = 300
alter r.xip.xcolumn.rf2 = 1k
alter r.xip.xcolumn.rf3 = 1k
alter r.xip.xcolumn.rf4 = 1k
alter r.xip.xcolumn.rf5 = 1k
alter r.xip.xcolumn.rf6 = 300
alter r.xip.xcolumn.rf7 = 300
alter r.xip.xcolumn.rf8 = 300
alter r.xip.xcolumn.rf9 = 1k
alter r.xip.xcolumn.rf10 = 300
alter r.xip.xcolumn.rf11 = 1k
alter r.xip.xcolumn.rf12 = 1k
alter r.xip.xcolumn.rf13 = 300
alter r.xip.xcolumn.rf14 = 1k
alter r.xip.xcolumn.rf15 = 300
resume
wrdata gates.txt v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
