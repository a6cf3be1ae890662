otter-fuse full program: the 250-cycle pulse into row 1, then the whole walk

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include benches/sequencer_cosim.spice
.include benches/program_ip.spice

* IP
xip vdd 0 vprog clk rst_n prog addr0 addr1 addr1 addr1 ibias
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step

.control
.include benches/program_record.spice

* PULSE
* The sequencer as built, with its 250-cycle pulse. The fuse opens at 36 nC, 90% of the pulse at
* 8 mA, and the walk after it runs to done.
stop when v(charge) > 36
tran 2n 5850n
alter r.xip.xcolumn.rf1 = 3k
delete all
resume
.include benches/program_write.spice
.endc
.end
