* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing
* ren rises at lead, one cycle ahead of the first row, and sae strobes from the falling clock
* edge, high after each row edge, to the next row edge; the reads run from lead + 20 ns on in
* 20 ns steps. The including deck sets lead and high: the operating point holds ren low, so the
* time before ren rises only holds that state, and the ports allow a clock high time of 9 to
* 11 ns (45 to 55% duty). The DC values set a DC sweep with ren on and sae off.
* Shared by the mc, core and threshold benches, which include benches/sequencer_outputs.spice
* ahead of it; benches/wordlines.spice adds the rows for the benches that hold row drivers.
.param edge=100p

vren renx 0 dc {vdd} pwl(0 0 {lead} 0 'lead+edge' {vdd})
vsae saex 0 dc 0 pwl(0 0 'lead+20n+high+sae_start' 0 'lead+20n+high+sae_start+sae_ramp' {vdd} 'lead+40n+sae_start' {vdd} 'lead+40n+sae_start+sae_ramp' 0
+ 'lead+40n+high+sae_start' 0 'lead+40n+high+sae_start+sae_ramp' {vdd} 'lead+60n+sae_start' {vdd} 'lead+60n+sae_start+sae_ramp' 0
+ 'lead+60n+high+sae_start' 0 'lead+60n+high+sae_start+sae_ramp' {vdd} 'lead+80n+sae_start' {vdd} 'lead+80n+sae_start+sae_ramp' 0
+ 'lead+80n+high+sae_start' 0 'lead+80n+high+sae_start+sae_ramp' {vdd} 'lead+100n+sae_start' {vdd} 'lead+100n+sae_start+sae_ramp' 0
+ 'lead+100n+high+sae_start' 0 'lead+100n+high+sae_start+sae_ramp' {vdd} 'lead+120n+sae_start' {vdd} 'lead+120n+sae_start+sae_ramp' 0)
xbren ren renx vdd 0 sg13g2_buf_2
rsae saex sae 200
