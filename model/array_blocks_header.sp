otter-fuse array model block run: the header's program current into a 300 ohm fuse of the far column, at the operating point

.include header.spice
.include cells.spice
.include cells/fuse_column.spice
.include build/layout/bit_column_wires.spice

* SUPPLIES AND BIAS
.param ibias=10u
vdd vdd 0 {vdd}
vprog vprog 0 {vprog}
ib 0 ibias dc {ibias}
rib ibias 0 1meg

* PROGRAM STATE
* pulse and vsel high, ren and col low through kit buffers, and column 15 addressed. vwl stands
* for wl_supply's output through its vprog switch, and row 15's gate for its driver's output.
vpulse pulsex 0 {vdd}
vvsel vselx 0 {vdd}
vren renx 0 0
vpcol pcolx 0 {vdd}
xbpulse pulse pulsex vdd 0 sg13g2_buf_2
xbvsel vsel vselx vdd 0 sg13g2_buf_2
xbren ren renx vdd 0 sg13g2_buf_2
xbpcol pcol15 pcolx vdd 0 sg13g2_buf_2
rvwl vprog vwl 30
rrow vwl g15 1k

* SENSE CORE AND FAR COLUMN
* The core is off with ren low, but its clamp bias takes a share of ibias beside the header's
* reference. Row 15 of column 15 is the 300 ohm fuse.
xcore ibias ren 0 bl dout vg vg vdd 0 sense_core
xselect bl bf15 0 ren vdd 0 column_select
xcolumn bf15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 g15 vssc15 fuse_column r0=300 r1=300 r2=300 r3=300 r4=300
+ r5=300 r6=300 r7=300 r8=300 r9=300 r10=300 r11=300 r12=300 r13=300 r14=300 r15=300

* HEADER
* Only the addressed column's output conducts. The other fifteen are off at the operating point,
* so each stands as the 1 kohm of its fuse line's hold.
xheader pulse ren vsel ibias hg hold vwl vdd vbank 0 header_reference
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
xwires vprog vbank src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15
+ vssc0 vssc1 vssc2 vssc3 vssc4 vssc5 vssc6 vssc7 vssc8 vssc9 vssc10 vssc11 vssc12 vssc13 vssc14 vssc15 0
+ program_wires

.control
set wr_singlescale
set wr_vecnames
op
wrdata array_blocks_header.txt v(bf15) v(xcolumn.f15) v(vprog)
.endc
.end
