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
* the sequencer's pins, for the delays from the clock to the rows and the strobe
save v(clk) v(xip.sae) v(xip.wl0) v(xip.wl1) v(xip.wl2) v(xip.wl3) v(xip.wl4) v(xip.wl5) v(xip.wl6) v(xip.wl7)
+ v(xip.wl8) v(xip.wl9) v(xip.wl10) v(xip.wl11) v(xip.wl12) v(xip.wl13) v(xip.wl14) v(xip.wl15)
.include benches/walk_control.spice
wrdata gates.txt v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata gates_timing.txt v(clk) v(xip.sae) v(xip.wl0) v(xip.wl1) v(xip.wl2) v(xip.wl3) v(xip.wl4) v(xip.wl5) v(xip.wl6)
+ v(xip.wl7) v(xip.wl8) v(xip.wl9) v(xip.wl10) v(xip.wl11) v(xip.wl12) v(xip.wl13) v(xip.wl14) v(xip.wl15)
.endc
.end
