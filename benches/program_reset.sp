otter-fuse program reset bench: rst_n asserted in the middle of row 1's pulse, then the walk's first row

.include cells/sense_core.spice
.include benches/program_rows.spice
.include benches/sequencer_cosim.spice
.include benches/program_ip.spice

* IP
* rows 3 to 15, which the run never raises, share one driver (benches/program_rows.spice), so
* the view leaves out the wordline buffers from row 5 up, which load nothing
xip vdd 0 vprog clk rst_n prog addr0 addr1 addr1 addr1 ibias
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_rows
.param seq_rows=5
.csparam vdd_high = {vdd}

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step

.control
.include benches/program_rows_record.spice
shell ln -sfn "$ROOT/build/sequencer/otter_fuse_seq_short.vvp" otter_fuse_seq.vvp

* RESET
* rst_n falls 50 ns into the pulse, long before the fuse opens, and stays low for the 100 ns
* that the ports allow at least. prog falls while it is low, so the release starts a plain walk,
* whose first row rises at 470 ns. The run stops once that row's gate is up.
alter @vrst[pwl] = [ 0 0 25n 0 25.1n $&vdd_high 300n $&vdd_high 300.1n 0 400n 0 400.1n $&vdd_high ]
alter @vprogh[pwl] = [ 0 $&vdd_high 340n $&vdd_high 340.1n 0 ]
tran 1n 480n
.include benches/program_rows_write.spice
.endc
.end
