* otter-fuse power-up walks: supply, reset, the fuses of 0xA5C3 and the IP on clk
* Shared by the read and gates benches, which include it after the cells and a sequencer view
* and drive clk: the read bench's co-simulated view from the digital clock of
* benches/clock.spice, the gates bench's kit cells from an analog pulse on the same edges.
* benches/walk_control.spice runs it. otter_fuse/walks.py checks the record of both.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg

* RESET
* Reset is released after the first clock edge, because a release ahead of it left the
* co-simulated sequencer with no outputs. The second walk starts from a reset at 440 ns,
* released at 465 ns.
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd} 440n {vdd} 440.1n 0 465n 0 465.1n {vdd})
rrst rsts rst_n 1k

* MODE
* prog low at the release: the walk reads as built
vprogn prog 0 0
vaddr addr 0 0

* FUSES
* programmed 1 kohm, unprogrammed 300 ohm, bit k on row k
.param rfuse0=1k rfuse1=1k rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=1k rfuse7=1k
.param rfuse8=1k rfuse9=300 rfuse10=1k rfuse11=300
.param rfuse12=300 rfuse13=1k rfuse14=300 rfuse15=1k

* IP
xip vdd 0 vprog clk rst_n prog addr addr addr addr ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step
