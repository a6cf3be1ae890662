* otter-fuse read wordlines: wl0 to wl2 for a cycle each from 40 ns
* Included after benches/strobes.spice by the benches whose rows have their drivers.
vwl0 wl0x 0 dc 0 pwl(0 0 40n 0 '40n+edge' {vdd} 60n {vdd} '60n+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 60n 0 '60n+edge' {vdd} 80n {vdd} '80n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 80n 0 '80n+edge' {vdd} 100n {vdd} '100n+edge' 0)
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
