* otter-fuse column in read: the header's read state and the wordline supply's
* Included after benches/header_read.spice by the mc bench and the model's block runs, which
* measure the sense core and no part of the header or the wordline supply, and place the fuse
* column on bf themselves. vwl comes from VDD through the VDD switch's 20 ohm with its 3.7 pF, and
* mode and rd from VDD-domain sources through 1 kohm. The bench supplies vdd, vprog, ibias and
* vsel; in a read vsel is low.
xheader ren vsel bf vdd vprog 0 header_read
rvwl vdd vwl 20
cvwl vwl 0 3.7p
vmode modes 0 0
rmode modes mode 1k
vrd rds 0 {vdd}
rrd rds rd 1k
