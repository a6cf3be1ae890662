otter-fuse access bench: ten reads on the sequencer's timing, from ren low

.include cells/sense_core.spice
.include benches/sequencer_cosim.spice
.include benches/header_read.spice
.include benches/access_reads.spice

.control
.include benches/access_control.spice
.endc
.end
