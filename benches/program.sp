otter-fuse program bench: one short pulse into row 1, then the walk reads rows 0 to 2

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

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step

.control
.include benches/program_rows_record.spice
shell ln -sfn "$ROOT/build/sequencer/otter_fuse_seq_short.vvp" otter_fuse_seq.vvp

* PULSE
* A 10-cycle pulse. The fuse opens at 1.2 nC, 75% of it at 8 mA, so the run stops there and
* resumes with the fuse blown; the stop is deleted first, because its condition still holds and
* would stop the run again. The run ends 2 ns after the clock edge that ends row 2's read.
* Steps of up to 2 ns, over the quiet parts of the pulse and the walk, which steps of up to 1 ns
* had run out at the bound: against a run held to 0.1 ns steps, at slow, 105 C, 8 uA, 300 ohm and
* at fast, -40 C, 12 uA, 100 ohm, the least settled current came out at most 0.003 mA over it
* and every other figure within 0.2 ns or 1% of its value (doc/failures.rst, Bench clock).
stop when v(charge) > 1.2
tran 2n 732n
alter r.xip.xcolumn.rf1 = 3k
delete all
resume
.include benches/program_rows_write.spice
.endc
.end
