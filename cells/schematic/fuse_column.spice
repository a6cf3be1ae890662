.subckt fuse_column bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss
+ r0={rfuse0} r1={rfuse1} r2={rfuse2} r3={rfuse3} r4={rfuse4} r5={rfuse5} r6={rfuse6} r7={rfuse7}
+ r8={rfuse8} r9={rfuse9} r10={rfuse10} r11={rfuse11} r12={rfuse12} r13={rfuse13} r14={rfuse14} r15={rfuse15}

* BENCH-MODEL FUSES
* Fuse values are the instance's r0..r15 (ohm), by default the deck's rfuse0..rfuse15, so each
* column of the array takes its own. Each fuse hangs from bf to its drain f_k in bit_column.
rf0 bf f0 {r0}
rf1 bf f1 {r1}
rf2 bf f2 {r2}
rf3 bf f3 {r3}
rf4 bf f4 {r4}
rf5 bf f5 {r5}
rf6 bf f6 {r6}
rf7 bf f7 {r7}
rf8 bf f8 {r8}
rf9 bf f9 {r9}
rf10 bf f10 {r10}
rf11 bf f11 {r11}
rf12 bf f12 {r12}
rf13 bf f13 {r13}
rf14 bf f14 {r14}
rf15 bf f15 {r15}

* BIT DEVICES
xbits bf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss bit_column

* WIRE LOADS
* Estimated. The drawn column (cells/fuse_column.spice over bit_column's extraction), which the
* array reads, holds about 69 fF a drain, which the 16-fuse read does not take yet.
* fuse line about 120 um of Metal3 drawn 6 um wide for 16 mA, each fuse end a short stub
cbf bf vss 40f
cf0 f0 vss 3f
cf1 f1 vss 3f
cf2 f2 vss 3f
cf3 f3 vss 3f
cf4 f4 vss 3f
cf5 f5 vss 3f
cf6 f6 vss 3f
cf7 f7 vss 3f
cf8 f8 vss 3f
cf9 f9 vss 3f
cf10 f10 vss 3f
cf11 f11 vss 3f
cf12 f12 vss 3f
cf13 f13 vss 3f
cf14 f14 vss 3f
cf15 f15 vss 3f
.ends fuse_column
