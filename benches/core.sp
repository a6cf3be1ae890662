otter-fuse core bench: the drawn sense core on a bench column, five reads in both orders

.include cells/sense_core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib 0 ibias dc 10u
rib ibias 0 1meg

* FUSES
* 1 kohm, 300 ohm after it, 1 kohm after 300 ohm, an open fuse, 300 ohm after it
.param rfuse0=1k rfuse1=300 rfuse2=1k rfuse3=1e9 rfuse4=300
.param rfuse5=300 rfuse6=300 rfuse7=300 rfuse8=300 rfuse9=300 rfuse10=300
.param rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300
xcolumn bl wl0 wl1 wl2 wl3 wl4 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column

* STROBES
* The sequencer's timing at 50 MHz: ren one cycle ahead of wl0, each wordline for a cycle,
* sae in the second half of each read, all through kit buffers.
.param edge=100p
vren renx 0 pwl(0 0 20n 0 '20n+edge' {vdd})
vwl0 wl0x 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1x 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2x 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
vwl3 wl3x 0 pwl(0 0 100n 0 '100n+edge' {vdd} 120n {vdd} '120n+edge' 0)
vwl4 wl4x 0 pwl(0 0 120n 0 '120n+edge' {vdd} 140n {vdd} '140n+edge' 0)
vsae saex 0 pwl(0 0 50n 0 '50n+edge' {vdd} 60n {vdd} '60n+edge' 0
+ 70n 0 '70n+edge' {vdd} 80n {vdd} '80n+edge' 0 90n 0 '90n+edge' {vdd} 100n {vdd} '100n+edge' 0
+ 110n 0 '110n+edge' {vdd} 120n {vdd} '120n+edge' 0 130n 0 '130n+edge' {vdd} 140n {vdd} '140n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbwl4 wl4 wl4x vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2

* SENSE CORE
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xload doutb dout vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4)
tran 0.2n 141n
wrdata core.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(dout)
.endc
.end
