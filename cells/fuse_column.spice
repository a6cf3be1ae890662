.subckt fuse_column bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss
+ r0={rfuse0} r1={rfuse1} r2={rfuse2} r3={rfuse3} r4={rfuse4} r5={rfuse5} r6={rfuse6} r7={rfuse7}
+ r8={rfuse8} r9={rfuse9} r10={rfuse10} r11={rfuse11} r12={rfuse12} r13={rfuse13} r14={rfuse14} r15={rfuse15}

* BENCH-MODEL FUSES
* Fuse values are the instance's r0..r15 (ohm), by default the deck's rfuse0..rfuse15, so each
* column of the array takes its own. Each fuse hangs from its landing l_k on the fuse line to its
* drain f_k in bit_column.
rf0 l0 f0 {r0}
rf1 l1 f1 {r1}
rf2 l2 f2 {r2}
rf3 l3 f3 {r3}
rf4 l4 f4 {r4}
rf5 l5 f5 {r5}
rf6 l6 f6 {r6}
rf7 l7 f7 {r7}
rf8 l8 f8 {r8}
rf9 l9 f9 {r9}
rf10 l10 f10 {r10}
rf11 l11 f11 {r11}
rf12 l12 f12 {r12}
rf13 l13 f13 {r13}
rf14 l14 f14 {r14}
rf15 l15 f15 {r15}

* DRAWN RESISTANCE
* The extraction holds capacitance only, so the drawn resistance of bf, the vss return and each
* row's straps at wcs comes in as the ladder that layout/bit_column.py writes beside the drawing
* (build/layout/bit_column_wires.spice), from the foot of bf to each landing.
xwires bf l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 bit_column_wires

* BIT DEVICES
* bit_column is the drawn cell: its merged extraction where a configuration lists its layout,
* and cells/bit_column.spice where one does not. Its wire loads are the extraction's.
xbits bf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss bit_column
.ends fuse_column
