* otter-fuse read wordlines: wl0 to wl4 for a cycle each from 40 ns, and wl5 on for a DC sweep
* Included after benches/strobes.spice by the benches whose rows have their drivers.
vwl0 wl0x 0 dc 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
vwl3 wl3x 0 dc 0 pwl(0 0 100n 0 '100n+edge' {vdd} 120n {vdd} '120n+edge' 0)
vwl4 wl4x 0 dc 0 pwl(0 0 120n 0 '120n+edge' {vdd} 140n {vdd} '140n+edge' 0)
vwl5 wl5x 0 dc {vdd} pwl(0 0 1u 0)
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbwl4 wl4 wl4x vdd 0 sg13g2_buf_2
xbwl5 wl5 wl5x vdd 0 sg13g2_buf_2
