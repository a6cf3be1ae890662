* otter-fuse read strobes: one 50 MHz frame on the sequencer's timing, through kit buffers
* ren rises one cycle ahead of wl0, each of wl0..wl4 is high for a cycle, and sae strobes the
* second half of each read. The DC values set a DC sweep of row 5 with ren on and sae off.
* Shared by the mc and core benches; mc stops after the third read.
.param edge=100p
vren renx 0 dc {vdd} pwl(0 0 20n 0 '20n+edge' {vdd})
vwl0 wl0x 0 dc 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
vwl3 wl3x 0 dc 0 pwl(0 0 100n 0 '100n+edge' {vdd} 120n {vdd} '120n+edge' 0)
vwl4 wl4x 0 dc 0 pwl(0 0 120n 0 '120n+edge' {vdd} 140n {vdd} '140n+edge' 0)
vwl5 wl5x 0 dc {vdd} pwl(0 0 1u 0)
vsae saex 0 dc 0 pwl(0 0 50n 0 '50n+edge' {vdd} 60n {vdd} '60n+edge' 0
+ 70n 0 '70n+edge' {vdd} 80n {vdd} '80n+edge' 0 90n 0 '90n+edge' {vdd} 100n {vdd} '100n+edge' 0
+ 110n 0 '110n+edge' {vdd} 120n {vdd} '120n+edge' 0 130n 0 '130n+edge' {vdd} 140n {vdd} '140n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbwl4 wl4 wl4x vdd 0 sg13g2_buf_2
xbwl5 wl5 wl5x vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2
