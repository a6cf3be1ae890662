* otter-fuse power-up walks: the control lines that run benches/walk.spice
* Included inside the .control block of the read and gates benches, each of which then writes
* its own record.
set wr_singlescale
set wr_vecnames
save v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* COMPLEMENT
* The fuses are rewritten while reset is held between the walks. A second tran would
* restart the co-simulation, which Icarus refuses, so the run stops and resumes instead.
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
