* otter-fuse read wordlines: wl3 and wl4 for a cycle each from lead + 80 ns
* Included after benches/wordlines.spice by the benches that read more than three rows.
vwl3 wl3x 0 dc 0 pwl(0 0 'lead+80n+wl_start' 0 'lead+80n+wl_start+wl_ramp' {vdd} 'lead+100n+wl_start' {vdd} 'lead+100n+wl_start+wl_ramp' 0)
vwl4 wl4x 0 dc 0 pwl(0 0 'lead+100n+wl_start' 0 'lead+100n+wl_start+wl_ramp' {vdd} 'lead+120n+wl_start' {vdd} 'lead+120n+wl_start+wl_ramp' 0)
rwl3 wl3x wl3 3k
rwl4 wl4x wl4 3k
