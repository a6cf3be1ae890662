* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing
* ren rises at lead, one cycle ahead of the first row, and sae strobes from the falling clock
* edge, high after each row edge, to the next row edge; the reads run from lead + 20 ns on in
* 20 ns steps. The including deck sets lead and high: the operating point holds ren low, so the
* time before ren rises only holds that state, and the ports allow a clock high time of 9 to
* 11 ns (45 to 55% duty). The DC values set a DC sweep with ren on and sae off.
* Shared by the mc, core and threshold benches, which include benches/sequencer_outputs.spice
* ahead of it; benches/wordlines.spice adds the rows for the benches that hold row drivers.
.param edge=100p

* SEQUENCER SKEW
* The sources start each row and each strobe from ideal clock edges. sequencer_skew=1 moves
* every strobe by the sequencer's own skew of its strobe against its rows, which make gates
* measures on the kit's transistor cells at slow, 0.9 V, -40 C.
.include benches/sequencer_skew.spice
.param sequencer_skew=0 strobe_skew={sequencer_skew*seq_skew}

vren renx 0 dc {vdd} pwl(0 0 {lead} 0 'lead+edge' {vdd})
vsae saex 0 dc 0 pwl(0 0 'lead+20n+high+strobe_skew+sae_start' 0 'lead+20n+high+strobe_skew+sae_start+sae_ramp' {vdd} 'lead+40n+strobe_skew+sae_start' {vdd} 'lead+40n+strobe_skew+sae_start+sae_ramp' 0
+ 'lead+40n+high+strobe_skew+sae_start' 0 'lead+40n+high+strobe_skew+sae_start+sae_ramp' {vdd} 'lead+60n+strobe_skew+sae_start' {vdd} 'lead+60n+strobe_skew+sae_start+sae_ramp' 0
+ 'lead+60n+high+strobe_skew+sae_start' 0 'lead+60n+high+strobe_skew+sae_start+sae_ramp' {vdd} 'lead+80n+strobe_skew+sae_start' {vdd} 'lead+80n+strobe_skew+sae_start+sae_ramp' 0
+ 'lead+80n+high+strobe_skew+sae_start' 0 'lead+80n+high+strobe_skew+sae_start+sae_ramp' {vdd} 'lead+100n+strobe_skew+sae_start' {vdd} 'lead+100n+strobe_skew+sae_start+sae_ramp' 0
+ 'lead+100n+high+strobe_skew+sae_start' 0 'lead+100n+high+strobe_skew+sae_start+sae_ramp' {vdd} 'lead+120n+strobe_skew+sae_start' {vdd} 'lead+120n+strobe_skew+sae_start+sae_ramp' 0)
xbren ren renx vdd 0 sg13g2_buf_2
rsae saex sae 200
