* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing, through kit buffers
* ren rises one cycle ahead of the first row, and sae strobes the second half of each read,
* which runs from 40 ns on in 20 ns steps. The DC values set a DC sweep with ren on and sae off.
* Shared by the mc, core and threshold benches; benches/wordlines.spice adds the rows for the
* benches that hold row drivers.
.param edge=100p
vren renx 0 dc {vdd} pwl(0 0 20n 0 '20n+edge' {vdd})
vsae saex 0 dc 0 pwl(0 0 50n 0 '50n+edge' {vdd} 60n {vdd} '60n+edge' 0
+ 70n 0 '70n+edge' {vdd} 80n {vdd} '80n+edge' 0 90n 0 '90n+edge' {vdd} 100n {vdd} '100n+edge' 0
+ 110n 0 '110n+edge' {vdd} 120n {vdd} '120n+edge' 0 130n 0 '130n+edge' {vdd} 140n {vdd} '140n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
