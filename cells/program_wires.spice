.subckt program_wires vprog vbank src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15
+ vssc0 vssc1 vssc2 vssc3 vssc4 vssc5 vssc6 vssc7 vssc8 vssc9 vssc10 vssc11 vssc12 vssc13 vssc14 vssc15 vss

* Wire resistances at wcs: Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021 and TopMetal2
* 0.0145 ohm/sq. Columns stand at 40 um pitch and are 320 um tall. The header's reference and the
* output bank sit left of column 0 at the array's foot. The bank is a 4 by 4 block of 80 um
* places, 320 um square, with the mirror diode at its centre (vbank) under a TopMetal2 vprog
* plate. Its lower right corner, where the drain lines leave, is 100 um from column 0's foot.
* Bank places are (bank column, bank row), counted from the array side and from the foot.
* Vias and the straps inside each device are left out.

* VPROG
* 40 um wide TopMetal2 for 100 um from the pin to the bank, then 160 um of the 320 um plate to
* the diode: 3 squares
rvprog vprog vbank 0.0435

* OUTPUT SOURCES
* From the diode's node across the plate to each place, its Manhattan length at 80 um wide.
* Three squares at a corner leave an output's source 0.70 mV under the diode's at 16 mA.
rsrc0 vbank src0 0.029   ; place (3, 2), 160 um, 2 sq
rsrc1 vbank src1 0.029   ; place (3, 1), 160 um, 2 sq
rsrc2 vbank src2 0.0435   ; place (3, 3), 240 um, 3 sq
rsrc3 vbank src3 0.0435   ; place (3, 0), 240 um, 3 sq
rsrc4 vbank src4 0.0145   ; place (2, 2), 80 um, 1 sq
rsrc5 vbank src5 0.0145   ; place (2, 1), 80 um, 1 sq
rsrc6 vbank src6 0.029   ; place (2, 3), 160 um, 2 sq
rsrc7 vbank src7 0.029   ; place (2, 0), 160 um, 2 sq
rsrc8 vbank src8 0.0145   ; place (1, 2), 80 um, 1 sq
rsrc9 vbank src9 0.0145   ; place (1, 1), 80 um, 1 sq
rsrc10 vbank src10 0.029   ; place (1, 3), 160 um, 2 sq
rsrc11 vbank src11 0.029   ; place (1, 0), 160 um, 2 sq
rsrc12 vbank src12 0.029   ; place (0, 2), 160 um, 2 sq
rsrc13 vbank src13 0.029   ; place (0, 1), 160 um, 2 sq
rsrc14 vbank src14 0.0435   ; place (0, 0), 240 um, 3 sq
rsrc15 vbank src15 0.0435   ; place (0, 3), 240 um, 3 sq

* DRAIN LINES
* TopMetal1, 8 um wide, from each output to the bank's corner and then along the foot to its
* column. Output 15 takes a corner of the bank and its longest run, so the far column is the
* worst case on both sides of the mirror.
rbf0 out0 bf0 1.5225   ; 480 + 100 um, 72.5 sq
rbf1 out1 bf1 1.4175   ; 400 + 140 um, 67.5 sq
rbf2 out2 bf2 1.9425   ; 560 + 180 um, 92.5 sq
rbf3 out3 bf3 1.4175   ; 320 + 220 um, 67.5 sq
rbf4 out4 bf4 1.7325   ; 400 + 260 um, 82.5 sq
rbf5 out5 bf5 1.6275   ; 320 + 300 um, 77.5 sq
rbf6 out6 bf6 2.1525   ; 480 + 340 um, 102.5 sq
rbf7 out7 bf7 1.6275   ; 240 + 380 um, 77.5 sq
rbf8 out8 bf8 1.9425   ; 320 + 420 um, 92.5 sq
rbf9 out9 bf9 1.8375   ; 240 + 460 um, 87.5 sq
rbf10 out10 bf10 2.3625   ; 400 + 500 um, 112.5 sq
rbf11 out11 bf11 1.8375   ; 160 + 540 um, 87.5 sq
rbf12 out12 bf12 2.1525   ; 240 + 580 um, 102.5 sq
rbf13 out13 bf13 2.0475   ; 160 + 620 um, 97.5 sq
rbf14 out14 bf14 1.9425   ; 80 + 660 um, 92.5 sq
rbf15 out15 bf15 2.6775   ; 320 + 700 um, 127.5 sq

* COLUMN VSS
* A TopMetal2 strap 30 um wide over each column, its whole 320 um (10.67 sq), to a 40 um
* TopMetal2 bus along the foot. The bus is 1 sq between column feet and 2.5 sq from column 0
* to the pin, which stands at the bank's corner.
rvssc0 vssc0 foot0 0.15467
rvssc1 vssc1 foot1 0.15467
rvssc2 vssc2 foot2 0.15467
rvssc3 vssc3 foot3 0.15467
rvssc4 vssc4 foot4 0.15467
rvssc5 vssc5 foot5 0.15467
rvssc6 vssc6 foot6 0.15467
rvssc7 vssc7 foot7 0.15467
rvssc8 vssc8 foot8 0.15467
rvssc9 vssc9 foot9 0.15467
rvssc10 vssc10 foot10 0.15467
rvssc11 vssc11 foot11 0.15467
rvssc12 vssc12 foot12 0.15467
rvssc13 vssc13 foot13 0.15467
rvssc14 vssc14 foot14 0.15467
rvssc15 vssc15 foot15 0.15467
rfoot0 foot0 vss 0.03625
rfoot1 foot1 foot0 0.0145
rfoot2 foot2 foot1 0.0145
rfoot3 foot3 foot2 0.0145
rfoot4 foot4 foot3 0.0145
rfoot5 foot5 foot4 0.0145
rfoot6 foot6 foot5 0.0145
rfoot7 foot7 foot6 0.0145
rfoot8 foot8 foot7 0.0145
rfoot9 foot9 foot8 0.0145
rfoot10 foot10 foot9 0.0145
rfoot11 foot11 foot10 0.0145
rfoot12 foot12 foot11 0.0145
rfoot13 foot13 foot12 0.0145
rfoot14 foot14 foot13 0.0145
rfoot15 foot15 foot14 0.0145
.ends program_wires
