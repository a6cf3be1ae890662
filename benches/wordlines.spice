* otter-fuse read wordlines: wl0 to wl2 for a cycle each from lead + 20 ns
* Included after benches/strobes.spice, whose lead they share, by the benches whose rows have
* their drivers. hold0 keeps wl0 up that long past its edge for make read-lift, which holds row 0
* until row 1 conducts; every bench leaves it at 0.
.param hold0=0
vwl0 wl0x 0 dc 0 pwl(0 0 'lead+20n' 0 'lead+20n+edge' {vdd} 'lead+40n+hold0' {vdd} 'lead+40n+hold0+edge' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 'lead+40n' 0 'lead+40n+edge' {vdd} 'lead+60n' {vdd} 'lead+60n+edge' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 'lead+60n' 0 'lead+60n+edge' {vdd} 'lead+80n' {vdd} 'lead+80n+edge' 0)
xbwl0 wl0 wl0x vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1x vdd 0 sg13g2_buf_2
xbwl2 wl2 wl2x vdd 0 sg13g2_buf_2
