.subckt header_output gate drain source

* OUTPUTS
* The 1:30 side of the header's mirror, 3600u/0.6u in all, which stays within 5% of saturation
* with 0.42 V across it (8.4 mA into 300 ohm from vprog 3.0 V). Each instance has its own length
* draw of about 0.5%, so it is split in nine. Wells sit on source.
xmh1 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh2 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh3 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh4 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh5 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh6 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh7 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh8 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmh9 drain gate source source sg13_hv_pmos w=400u l=0.6u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
.ends header_output
