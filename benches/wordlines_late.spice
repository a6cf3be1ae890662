* otter-fuse read wordlines: wl3 and wl4 for a cycle each from lead + 80 ns
* Included after benches/wordlines.spice by the benches that read more than three rows.
vwl3 wl3x 0 dc 0 pwl(0 0 'lead+80n' 0 'lead+80n+edge' {vdd} 'lead+100n' {vdd} 'lead+100n+edge' 0)
vwl4 wl4x 0 dc 0 pwl(0 0 'lead+100n' 0 'lead+100n+edge' {vdd} 'lead+120n' {vdd} 'lead+120n+edge' 0)
xbwl3 wl3 wl3x vdd 0 sg13g2_buf_2
xbwl4 wl4 wl4x vdd 0 sg13g2_buf_2
