* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing, through kit buffers
* ren rises at lead, one cycle ahead of the first row, and sae strobes the second half of each
* read, which runs from lead + 20 ns on in 20 ns steps. The including deck sets lead: the
* operating point holds ren low, so the time before ren rises only holds that state. The DC
* values set a DC sweep with ren on and sae off.
* Shared by the mc, core and threshold benches; benches/wordlines.spice adds the rows for the
* benches that hold row drivers.
.param edge=100p
vren renx 0 dc {vdd} pwl(0 0 {lead} 0 'lead+edge' {vdd})
vsae saex 0 dc 0 pwl(0 0 'lead+30n' 0 'lead+30n+edge' {vdd} 'lead+40n' {vdd} 'lead+40n+edge' 0
+ 'lead+50n' 0 'lead+50n+edge' {vdd} 'lead+60n' {vdd} 'lead+60n+edge' 0
+ 'lead+70n' 0 'lead+70n+edge' {vdd} 'lead+80n' {vdd} 'lead+80n+edge' 0
+ 'lead+90n' 0 'lead+90n+edge' {vdd} 'lead+100n' {vdd} 'lead+100n+edge' 0
+ 'lead+110n' 0 'lead+110n+edge' {vdd} 'lead+120n' {vdd} 'lead+120n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
