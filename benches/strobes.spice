* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing
* ren rises at lead, one cycle ahead of the first row, and sae strobes from the falling clock
* edge, high after each row edge, to the next row edge; the reads run from lead + 20 ns on in
* 20 ns steps. The including deck sets lead and high: the operating point holds ren low, so the
* time before ren rises only holds that state, and the ports allow a clock high time of 9 to
* 11 ns (45 to 55% duty). The DC values set a DC sweep with ren on and sae off.
* Shared by the mc, core and threshold benches; benches/wordlines.spice adds the rows for the
* benches that hold row drivers.
.param edge=100p

* SEQUENCER OUTPUTS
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
.param wl_ramp=100p wl_start={77.7p/(vdd-0.602)-65p}
.param sae_ramp={41.4p/(vdd-0.624)} sae_start={50p+53.9p/(vdd-0.610)-sae_ramp/2}

vren renx 0 dc {vdd} pwl(0 0 {lead} 0 'lead+edge' {vdd})
vsae saex 0 dc 0 pwl(0 0 'lead+20n+high+sae_start' 0 'lead+20n+high+sae_start+sae_ramp' {vdd} 'lead+40n+sae_start' {vdd} 'lead+40n+sae_start+sae_ramp' 0
+ 'lead+40n+high+sae_start' 0 'lead+40n+high+sae_start+sae_ramp' {vdd} 'lead+60n+sae_start' {vdd} 'lead+60n+sae_start+sae_ramp' 0
+ 'lead+60n+high+sae_start' 0 'lead+60n+high+sae_start+sae_ramp' {vdd} 'lead+80n+sae_start' {vdd} 'lead+80n+sae_start+sae_ramp' 0
+ 'lead+80n+high+sae_start' 0 'lead+80n+high+sae_start+sae_ramp' {vdd} 'lead+100n+sae_start' {vdd} 'lead+100n+sae_start+sae_ramp' 0
+ 'lead+100n+high+sae_start' 0 'lead+100n+high+sae_start+sae_ramp' {vdd} 'lead+120n+sae_start' {vdd} 'lead+120n+sae_start+sae_ramp' 0)
xbren ren renx vdd 0 sg13g2_buf_2
rsae saex sae 200
