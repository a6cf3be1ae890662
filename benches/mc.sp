otter-fuse mismatch bench: three reads, then a DC sweep of a test fuse through the trip

.include cells/sense_core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib 0 ibias dc 10u
rib ibias 0 1meg

* FUSES
* rows 0 to 2 are read in the transient, row 3 is the test fuse of the sweep
.param rfuse0=1k rfuse1=300 rfuse2=800 rfuse3=550
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300 rfuse8=300 rfuse9=300
.param rfuse10=300 rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300
xcolumn bl wl0 wl1 wl2 wl3 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column

* STROBES
* One 50 MHz frame on the sequencer's timing: ren one cycle ahead of wl0,
* each wordline for a cycle, sae in the second half of each read.
* The DC values set the sweep: ren and wl3 on, sae off.
.param edge=100p
vren renx 0 dc {vdd} pwl(0 0 20n 0 '20n+edge' {vdd})
vwl0 wl0x 0 dc 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
vwl3 wl3x 0 dc {vdd} pwl(0 0 1u 0)
vsae saex 0 dc 0 pwl(0 0 50n 0 '50n+edge' {vdd} 60n {vdd} '60n+edge' 0
+ 70n 0 '70n+edge' {vdd} 80n {vdd} '80n+edge' 0 90n 0 '90n+edge' {vdd} 100n {vdd} '100n+edge' 0)
xbren ren renx vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbsae sae saex vdd 0 sg13g2_buf_2

* SENSE CORE
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xload doutb dout vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(dout) v(wl0) v(wl1) v(wl2) v(xcore.x) v(vg) v(bl) v(xcolumn.f3)
tran 0.2n 101n
wrdata mc_tran.txt v(wl0) v(wl1) v(wl2) v(dout)
dc r.xcolumn.rf3 400 800 2
wrdata mc_sweep.txt v(xcore.x) v(vg) v(bl) v(xcolumn.f3)
.endc
.end
