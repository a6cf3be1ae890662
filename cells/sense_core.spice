.subckt sense_core ibias ren sae bl dout vg nwell vdd vss
xbias ibias ren vc bl vdd vss clamp_bias
xclamp x vg bl blr vc ren vss clamp_pair
xref blr ren vss ref_leg
xmirror vg x nwell vdd vss mirror
xsa x vg nwell sae outp outn vdd vss strongarm
xlatch outp outn ren dout vdd vss sr_latch
.ends sense_core
