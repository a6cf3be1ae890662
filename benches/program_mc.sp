otter-fuse program current over mismatch: header, clamp bias and column with a bench fuse at the operating point

.include cells/clamp_bias.spice
.include cells/column_switch.spice

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* PROGRAM STATE
* The pulse is on, vsel high and ren low, each from the VDD domain through 1 kohm. vwl stands
* for wl_supply's output through its vprog switch, and row 1's gate for its driver's output.
vpulse pulses 0 {vdd}
rpulse pulses pulse 1k
vvsel vsels 0 {vdd}
rvsel vsels vsel 1k
vren rens 0 0
rren rens ren 1k
rvwl vprog vwl 30
rg1 vwl g1 1k

* FUSES
* row 1 is the bench fuse; every other row is off
.param rprog=300   ; rows read 100 and 300 ohm
.param rfuse0=300 rfuse1={rprog} rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* IP PARTS
* Of the sense core, the clamp bias, whose replica diode takes its share of ibias beside the
* header's reference, and the column switch Mi between it and bf; the rest of the core is off
* while ren is low. Both are schematic cells: an operating point does not see the drawn core's
* extraction, which holds only capacitance, and the core's 164 extracted MOSFETs took about
* half of each sample's time. Without mismatch, at slow with both rows' conditions, the current
* and the header's voltage came out as with the whole extracted core to six digits.
xbias ibias ren vc bl vdd 0 clamp_bias
xswitch bl bf ren 0 column_switch
xcolumn bf 0 g1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_column
xheader pulse ren vsel ibias bf vwl vdd vprog 0 prog_header

.control
op
print v(bf) v(xcolumn.f1) @r.xcolumn.rf1[resistance] v(vprog) > program_mc.txt
.endc
.end
