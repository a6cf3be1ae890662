otter-fuse read bench: power-up walks of 0xA5C3 and its complement at the fuse limits

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include benches/sequencer_cosim.spice
.include benches/clock.spice
.include benches/walk.spice

* Damped trapezoidal steps (xmu 0.45), as in the mismatch benches: the bench prints only its
* misreads, which the method cannot move while every read keeps its sense signal, and gear took
* more CPU time a run (doc/failures.rst).
.option method=trap xmu=0.45

.control
.include benches/walk_control.spice
wrdata read.txt v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
