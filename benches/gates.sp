otter-fuse gates bench: power-up walks of 0xA5C3 and its complement through the sequencer's kit cells on transistors

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include build/gates/otter_fuse_seq.spice
.include benches/walk.spice

* CLOCK
* 50 MHz with 100 ps edges through 1 kohm into the kit cells' clock pin, crossing half of VDD on
* the read bench's digital edges (benches/clock.spice)
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 1k

* SOLVER
* KLU, because Sparse 1.3 took 180 s to factor the matrix over the first 3 ns at slow, -40 C,
* where KLU took 0.25 s. The read bench, without the kit cells, does not need it.
.option klu

.control
.include benches/walk_control.spice
wrdata gates.txt v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
