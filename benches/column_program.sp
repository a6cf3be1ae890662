otter-fuse column program bench: the drawn column program cell under the header reference, a pulse at each end of the window

* SUPPLIES AND BIAS
* ibias is 8 uA through the first program and 12 uA through the second, with a 100 ns ramp
* while the header is idle between them
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias pwl(0 8u 1.3u 8u 1.4u 12u)
rib ibias 0 1meg

* PROGRAM STATE
* Two programs as the sequencer runs them, from the VDD domain through 1 kohm with 2 ns edges:
* vsel and the column's pcol rise, the row 8 cycles of 20 ns later and the pulse one cycle after
* it, then the pulse falls, the row a cycle later and vsel and pcol a cycle after that. Row 0's
* 300 ohm fuse takes the pulse from 0.2 to 1.2 us, row 1's 100 ohm fuse the one from 1.78 to
* 2.78 us, each cut to 1 us of the 5 us pulse; the current settles to four digits about 0.7 us
* into a pulse. ren is low
* throughout. The operating point is the idle header's: with vsel high there, n2 floats and the
* point failed every stepping at sf. Each row's gate takes vwl through its driver's 1 kohm, and
* vwl stands for wl_supply's output through its vprog switch.
vvsel vsels 0 pwl(0 0 20n 0 22n {vdd} 1.24u {vdd} 1.242u 0 1.6u 0 1.602u {vdd} 2.82u {vdd} 2.822u 0)
rvsel vsels vsel 1k
vpcol pcols 0 pwl(0 0 20n 0 22n {vdd} 1.24u {vdd} 1.242u 0 1.6u 0 1.602u {vdd} 2.82u {vdd} 2.822u 0)
rpcol pcols pcol 1k
vren rens 0 0
rren rens ren 1k
vpulse pulses 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.2u {vdd} 1.202u 0 1.78u 0 1.782u {vdd} 2.78u {vdd} 2.782u 0)
rpulse pulses pulse 1k
rvwl vprog vwl 30
vrow0 rows0 0 pwl(0 0 0.18u 0 0.182u {vprog} 1.22u {vprog} 1.222u 0)
rrow0 rows0 g0 1k
vrow1 rows1 0 pwl(0 0 1.76u 0 1.762u {vprog} 2.8u {vprog} 2.802u 0)
rrow1 rows1 g1 1k

* FUSES
.param rfuse0=300 rfuse1=100 rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* HEADER
* The drawn cell takes the reference's mirror gate hg and drives the fuse line bf, with the
* resistance of its output's drawn source and drain straps at wcs (the header output's notes give
* the sums): its source sits on the mirror diode's own vprog node, as in the IP.
.param rsource=0.050 rdrain=0.157
xreference pulse ren vsel ibias hg hold vwl vdd vprog 0 header_reference
rsource vprog source {rsource}
xcell pcol ren hg drain source vdd vprog 0 column_program
rdrain drain bf {rdrain}

* IP PARTS
* The clamp bias's replica diode takes its share of ibias beside the reference, and the column's
* sixteen bit devices load bf; rows 2 to 15 stay off.
xbias ibias ren vc bl vdd 0 clamp_bias
xcolumn bf g0 g1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(bf) v(xcolumn.f0) v(xcolumn.f1)
tran 2n 2.85u
wrdata column_program.txt v(pulse) v(bf) v(xcolumn.f0) v(xcolumn.f1)
print @r.xcolumn.rf0[resistance] @r.xcolumn.rf1[resistance] > column_program_fuses.txt
.endc
.end
