* otter-fuse program header in read: what of prog_header touches bf while it is off
* Included by the access and mc benches and the model's block runs. The reference, the cascode and
* the pulse switch sit off behind open switches in a read and were 41 of the header's 56 devices.
* Two mc samples at 0.8 V, -40 C, with the whole header and then this one placed last, so that the
* other devices drew the same mismatch, gave the same bits and offsets within 0.001% of each
* other. With vprog grounded xmo is off, and hg floats here where the header's cascode holds it
* on n2: the access bench's read history moved by 0.15 mV at reltol 1e-4, and no row reads it
* there.
.subckt header_read ren vsel bf vdd vprog vss

* OUTPUT, OFF
* hg is held at vprog by xmo as the idle header holds it. The nine outputs of header_output are
* one device of their summed width, fingers, areas and perimeters, since all nine are off on the
* same nodes (benches/mc.sp gives the comparison).
xmo hg vss vprog vprog sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmh bf hg vprog vprog sg13_hv_pmos w=3600u l=0.6u ng=360 as=718.2p ad=684p ps=3924u pd=3736.8u
chg hg vss 80f

* FUSE LINE HOLD
xhn1 hold ren vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhn2 hold vsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhp1 hm ren vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhp2 hold vsel hm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhold bf hold vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
.ends header_read
