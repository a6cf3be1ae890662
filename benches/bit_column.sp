otter-fuse bit column bench: the drawn column under the sense core, rows 0 and 15 read in turn

.include benches/header_read.spice
.include build/layout/bit_column_wires.spice

* SENSE CORE
xcore ibias ren sae bl dout vg vg vdd 0 sense_core
xswitch bl bf ren 0 column_switch
xload doutb dout vdd 0 sg13g2_buf_1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc 10u
rib ibias 0 1meg
vvsel vsel 0 0
.include benches/column_read.spice

* STROBES
* ren rises at lead, one cycle ahead of the first read, and the reads run in 20 ns slots from
* lead + 20 ns. sae rises 9 ns after each row edge (45% duty, the least clock high time that the
* ports allow) and falls on the next row edge, as benches/strobes.spice times them. sae and the
* rows are the sequencer's buffers held as sources through their output impedance, with the
* delays and ramps of benches/sequencer_outputs.spice; ren keeps its buffer.
.param lead=5n high=9n edge=100p
.include benches/sequencer_outputs.spice
vren renx 0 dc {vdd} pwl(0 0 {lead} 0 'lead+edge' {vdd})
vsae saex 0 dc 0 pulse(0 {vdd} 'lead+20n+high+sae_start' {sae_ramp} {sae_ramp} '20n-high-sae_ramp' 20n 7)
xbren ren renx vdd 0 sg13g2_buf_2
rbsae saex sae 200

* ROWS
* Row 15 reads in slots 0, 2, 4 and 6 and row 0 in slots 1, 3 and 5, each through its driver, and
* each row edge drops one row as it raises the other, as the sequencer does. The other gates are
* held at vss through 90 ohm, an idle driver's output at slow, 0.9 V, -40 C, where it is weakest.
vwl15 wl15x 0 dc 0 pwl(0 0 'lead+20n+wl_start' 0 'lead+20n+wl_start+wl_ramp' {vdd} 'lead+40n+wl_start' {vdd} 'lead+40n+wl_start+wl_ramp' 0
+ 'lead+60n+wl_start' 0 'lead+60n+wl_start+wl_ramp' {vdd} 'lead+80n+wl_start' {vdd} 'lead+80n+wl_start+wl_ramp' 0
+ 'lead+100n+wl_start' 0 'lead+100n+wl_start+wl_ramp' {vdd} 'lead+120n+wl_start' {vdd} 'lead+120n+wl_start+wl_ramp' 0
+ 'lead+140n+wl_start' 0 'lead+140n+wl_start+wl_ramp' {vdd} 'lead+160n+wl_start' {vdd} 'lead+160n+wl_start+wl_ramp' 0)
vwl0 wl0x 0 dc 0 pwl(0 0 'lead+40n+wl_start' 0 'lead+40n+wl_start+wl_ramp' {vdd} 'lead+60n+wl_start' {vdd} 'lead+60n+wl_start+wl_ramp' 0
+ 'lead+80n+wl_start' 0 'lead+80n+wl_start+wl_ramp' {vdd} 'lead+100n+wl_start' {vdd} 'lead+100n+wl_start+wl_ramp' 0
+ 'lead+120n+wl_start' 0 'lead+120n+wl_start+wl_ramp' {vdd} 'lead+140n+wl_start' {vdd} 'lead+140n+wl_start+wl_ramp' 0)
rbwl0 wl0x wl0 3k
rbwl15 wl15x wl15 3k
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver15 wl15 mode rd g15 vwl vdd 0 row_driver
rg1 g1 0 90
rg2 g2 0 90
rg3 g3 0 90
rg4 g4 0 90
rg5 g5 0 90
rg6 g6 0 90
rg7 g7 0 90
rg8 g8 0 90
rg9 g9 0 90
rg10 g10 0 90
rg11 g11 0 90
rg12 g12 0 90
rg13 g13 0 90
rg14 g14 0 90

* BENCH FUSES
* Each read fuse takes its next value halfway through a slot of the other row, while its own bit
* device is off: row 15 reads 300 ohm, 300 ohm, 1 kohm and open, and row 0 reads 1 kohm, 300 ohm
* and 300 ohm, so each row reads 1 kohm after 300 ohm and 300 ohm after 1 kohm, and the open fuse
* follows a 300 ohm read. The idle rows hold unprogrammed fuses.
rf0 l0 f0 r={time < lead+70n ? 1k : 300}
rf15 l15 f15 r={time < lead+90n ? 300 : time < lead+130n ? 1k : 1g}
rf1 l1 f1 300
rf2 l2 f2 300
rf3 l3 f3 300
rf4 l4 f4 300
rf5 l5 f5 300
rf6 l6 f6 300
rf7 l7 f7 300
rf8 l8 f8 300
rf9 l9 f9 300
rf10 l10 f10 300
rf11 l11 f11 300
rf12 l12 f12 300
rf13 l13 f13 300
rf14 l14 f14 300

* BIT COLUMN
* The extraction holds capacitance only, so the drawn resistance of bf, the vss return and each
* row's straps comes in as the layout script's ladder between the foot and each fuse landing.
xwires bf l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 bit_column_wires
xbits bf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 0 bit_column

* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(wl0) v(wl15)
tran 0.5n 166n
wrdata bit_column.txt v(wl0) v(wl15) v(dout)
.endc
.end
