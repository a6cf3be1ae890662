otter-fuse supply bench: unprogrammed fuses read at 50 MHz through the synthesised sequencer

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include build/synth/otter_fuse_seq.spice

* SUPPLIES AND BIAS
* The bias source hangs on vdd, so its 10 uA counts in the supply current.
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib vdd ibias dc 10u
rib vdd ibias 1meg

* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rsts rst_n 1k
vprogn prog 0 0
vaddr addr 0 0

* FUSES
.param rfuse0=300 rfuse1=300 rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* IP
xip vdd 0 vprog clk rst_n prog addr addr addr addr ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse

* DECISION STEP
.include benches/decision_step.spice
xstep xip.xcore.outp xip.xcore.outn xip.xcore.xlatch_q xip.xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xip.wl0) v(xip.wl4) v(done)
* 0.2 ns steps: at 0.5 ns the run stopped with a timestep too small on clk at the first wordline.
* The run ends 2 ns after the clock edge that raises wl4, which closes the window of the post.
tran 0.2n 172n
wrdata supply.txt i(vdd) v(xip.wl0) v(xip.wl4)
.endc
.end
