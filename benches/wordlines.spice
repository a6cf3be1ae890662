* otter-fuse read wordlines: wl0 to wl2 for a cycle each from lead + 20 ns
* Included after benches/strobes.spice, whose lead they share, by the benches whose rows have
* their drivers. hold0 keeps wl0 up that long past its edge for make read-lift, which holds row 0
* until row 1 conducts; every bench leaves it at 0.
.param hold0=0
vwl0 wl0x 0 dc 0 pwl(0 0 'lead+20n+wl_start' 0 'lead+20n+wl_start+wl_ramp' {vdd} 'lead+40n+hold0+wl_start' {vdd} 'lead+40n+hold0+wl_start+wl_ramp' 0)
vwl1 wl1x 0 dc 0 pwl(0 0 'lead+40n+wl_start' 0 'lead+40n+wl_start+wl_ramp' {vdd} 'lead+60n+wl_start' {vdd} 'lead+60n+wl_start+wl_ramp' 0)
vwl2 wl2x 0 dc 0 pwl(0 0 'lead+60n+wl_start' 0 'lead+60n+wl_start+wl_ramp' {vdd} 'lead+80n+wl_start' {vdd} 'lead+80n+wl_start+wl_ramp' 0)
rwl0 wl0x wl0 3k
rwl1 wl1x wl1 3k
rwl2 wl2x wl2 3k
