* otter-fuse column in read: the fuse column, the header's read state and the wordline supply's
* Included by the mc bench and the model's block runs, which measure the sense core and no part
* of the header or the wordline supply. vwl comes from VDD through the VDD switch's 20 ohm with
* its 3.7 pF, and mode and rd from VDD-domain sources through 1 kohm. The bench supplies vdd,
* vprog, ibias and vsel; in a read vsel is low.
xcolumn bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 0 fuse_column
xheader ren vsel bf vdd vprog 0 header_read
rvwl vdd vwl 20
cvwl vwl 0 3.7p
vmode modes 0 0
rmode modes mode 1k
vrd rds 0 {vdd}
rrd rds rd 1k

* HEADER IN READ
* What of prog_header touches bf in a read, its device lines copied: the off output array, with
* hg held at vprog by xmo as the idle header holds it, and the hold switch with its gate. The
* reference, the cascode and the pulse switch sit off behind open switches in a read and were
* 41 of the header's 56 devices. Two mc samples at 0.8 V, -40 C, with the whole header and
* then this one placed last, so that the other devices drew the same mismatch, gave the same
* bits and offsets within 0.001% of each other.
.subckt header_read ren vsel bf vdd vprog vss
xmo hg vss vprog vprog sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmh1 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh2 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh3 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh4 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh5 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh6 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh7 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh8 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh9 bf hg vprog vprog sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xhn1 hold ren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhn2 hold vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhp1 hm ren vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhp2 hold vsel hm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhold bf hold vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
chg hg vss 80f
.ends header_read
