.subckt clamp_pair x vg bl blr vc ren vss

* CLAMPS
* 48u/0.45u: 22 um2 of gate keeps the pair's current error near 1.5 percent sigma,
* and W/L of 107 holds the follower near weak inversion, so Vbl moves little with the fuse current
xmcc x vc bl vss sg13_lv_nmos w=48u l=0.45u ng=8 as=14.4p ad=14.4p ps=57.6u pd=57.6u
xmcr vg vc blr vss sg13_lv_nmos w=48u l=0.45u ng=8 as=14.4p ad=14.4p ps=57.6u pd=57.6u

* BLEEDS
* About 1 kohm on each side keeps both followers conducting, so an open fuse sees under 90 mV.
* Both are switched by ren, because VC stays biased and the reference side would draw 50 uA idle.
xrbc bl nbc vss rppd w=1u l=3.6u
xrbr blr nbr vss rppd w=1u l=3.6u
xsbc nbc ren vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=10.4u pd=10.4u
xsbr nbr ren vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=10.4u pd=10.4u
.ends clamp_pair
