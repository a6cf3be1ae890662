otter-fuse full program: the 250-cycle pulse into row 1, then the whole walk

.include cells/sense_core.spice
.include cells/otter_fuse.spice
.include benches/sequencer_cosim.spice
.include benches/program_ip.spice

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
