otter-fuse-array program current over mismatch: header reference, sixteen column outputs and the far column with its wires, at the operating point

.include cells/clamp_bias.spice
.include cells/column_switch.spice
.include cells/column_select.spice
.include cells/fuse_column.spice
.include build/layout/bit_column_wires.spice

* The operating point goes straight to gmin stepping (noopiter): the direct Newton try failed
* and took 100 of its 170 iterations, about 8% of a sample's time.
.option noopiter

* SUPPLIES AND BIAS
.param ibias=10u   ; rows read 8u and 12u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* PROGRAM STATE
* The pulse is on, vsel high and ren low, each from the VDD domain through 1 kohm, and column 15
* is addressed. vwl stands for wl_supply's output through its vprog switch, and row 15's gate for
* its driver's output.
vpulse pulses 0 {vdd}
rpulse pulses pulse 1k
vvsel vsels 0 {vdd}
rvsel vsels vsel 1k
vren rens 0 0
rren rens ren 1k
vcol cols 0 0
rcol cols col 1k
rvwl vprog vwl 30
rg15 vwl g15 1k

* COLUMN ADDRESS
vpcolon pcolons 0 {vdd}
rpcol15 pcolons pcol15 1k

* FUSES
* row 15 of the far column is the bench fuse; every other row is off
.param rprog=300   ; rows read 100 and 300 ohm
.param rfuse0=300 rfuse1=300 rfuse2=300 rfuse3=300
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300
.param rfuse8=300 rfuse9=300 rfuse10=300 rfuse11=300
.param rfuse12=300 rfuse13=300 rfuse14=300 rfuse15={rprog}

* IP PARTS
* Of the sense core, the clamp bias, whose replica diode takes its share of ibias beside the
* header's reference, and column 15's select on its fuse line; the rest of the core is off while
* ren is low. The other columns' fuse lines sit on their holds, since only the far column's
* output conducts.
xbias ibias ren vc bl vdd 0 clamp_bias
xselect bl bf15 col ren vdd 0 column_select
xcolumn bf15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 g15 vssc15 fuse_column
xheader pulse ren vsel ibias hg hold vwl vdd vbank 0 header_reference

* COLUMN OUTPUTS
* Only the far column's output conducts. The other fifteen are left out, because at the
* operating point they are off, with their fuse lines on their holds (the 1 kohm below) and
* their sources' leakage, about 0.12 uA each when hot, into vbank alone; the sixteen took about
* three quarters of each sample's time.
xprogram15 pcol15 ren hg out15 src15 vdd vbank 0 column_program
rhold0 out0 0 1k
rhold1 out1 0 1k
rhold2 out2 0 1k
rhold3 out3 0 1k
rhold4 out4 0 1k
rhold5 out5 0 1k
rhold6 out6 0 1k
rhold7 out7 0 1k
rhold8 out8 0 1k
rhold9 out9 0 1k
rhold10 out10 0 1k
rhold11 out11 0 1k
rhold12 out12 0 1k
rhold13 out13 0 1k
rhold14 out14 0 1k

* WIRES
xwires vprog vbank src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15
+ vssc0 vssc1 vssc2 vssc3 vssc4 vssc5 vssc6 vssc7 vssc8 vssc9 vssc10 vssc11 vssc12 vssc13 vssc14 vssc15 0
+ program_wires

.control
op
* row 15's fuse hangs from its landing l15 on the drawn fuse line
print v(xcolumn.l15) v(xcolumn.f15) @r.xcolumn.rf15[resistance] v(vprog) > array_program_mc.txt
.endc
.end
