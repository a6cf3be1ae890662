* otter-fuse sequencer outputs as sources: the delays and ramps of its output buffers
* sae and the wordlines are each the sequencer's output buffer (sg13g2_buf_2) held as a source
* through its output impedance, which took 14 to 17% off each mc run against the buffers. sae is a
* ramp through 200 ohm with the buffer's delay and 0 to 100% ramp into the StrongARM's clock
* inverter. Each wordline is a 100 ps step through 3 kohm, about the buffer's output resistance,
* because the row driver's level shift waits on the slow tail of the buffer's edge, which a stiff
* ramp lacks (its rows rose 100 ps early at -40 C). The delays follow k / (VDD - v0), fitted to the
* buffers at slow, 0.8 and 0.9 V, -40 C and 105 C. On nominal devices at 0.9 V the rising row's
* gate stays within 20 ps of the buffered deck, the falling one within 61 ps, and the 300 ohm
* read's margin within 0.6 mV. ren keeps its buffer, whose slow ramp into the core's ren gates is
* its own.
* Each column select is a 100 ps step through 1 kohm into the select's NAND, whose delay to the
* switch's gate and the gap between two selects stay within 12 ps of the buffered deck on nominal
* devices at slow, 0.9 V, -40 C.
.param wl_ramp=100p wl_start={77.7p/(vdd-0.602)-65p}
.param col_ramp=100p col_start={77.7p/(vdd-0.602)+170p}
.param sae_ramp={41.4p/(vdd-0.624)} sae_start={50p+53.9p/(vdd-0.610)-sae_ramp/2}
