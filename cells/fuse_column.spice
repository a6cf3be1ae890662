.subckt fuse_column bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss

* BENCH-MODEL FUSES AND ROW SELECTS
* Fuse values come from the deck's rfuse0..rfuse15 parameters (ohm).
* Selects: 16u/0.13u in four fingers keeps Ron under 100 ohm at ss, -40 C, wl at 0.9 V.
rf0 bl f0 {rfuse0}
xsel0 f0 wl0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf1 bl f1 {rfuse1}
xsel1 f1 wl1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf2 bl f2 {rfuse2}
xsel2 f2 wl2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf3 bl f3 {rfuse3}
xsel3 f3 wl3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf4 bl f4 {rfuse4}
xsel4 f4 wl4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf5 bl f5 {rfuse5}
xsel5 f5 wl5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf6 bl f6 {rfuse6}
xsel6 f6 wl6 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf7 bl f7 {rfuse7}
xsel7 f7 wl7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf8 bl f8 {rfuse8}
xsel8 f8 wl8 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf9 bl f9 {rfuse9}
xsel9 f9 wl9 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf10 bl f10 {rfuse10}
xsel10 f10 wl10 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf11 bl f11 {rfuse11}
xsel11 f11 wl11 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf12 bl f12 {rfuse12}
xsel12 f12 wl12 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf13 bl f13 {rfuse13}
xsel13 f13 wl13 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf14 bl f14 {rfuse14}
xsel14 f14 wl14 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u
rf15 bl f15 {rfuse15}
xsel15 f15 wl15 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=22.4u pd=22.4u

* WIRE LOADS
* bitline about 90 um of Metal2 over 16 rows, wordline 20 um each
cbl bl vss 18f
cwl0 wl0 vss 4f
cwl1 wl1 vss 4f
cwl2 wl2 vss 4f
cwl3 wl3 vss 4f
cwl4 wl4 vss 4f
cwl5 wl5 vss 4f
cwl6 wl6 vss 4f
cwl7 wl7 vss 4f
cwl8 wl8 vss 4f
cwl9 wl9 vss 4f
cwl10 wl10 vss 4f
cwl11 wl11 vss 4f
cwl12 wl12 vss 4f
cwl13 wl13 vss 4f
cwl14 wl14 vss 4f
cwl15 wl15 vss 4f
.ends fuse_column
