.subckt fuse_column bf g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vss
+ r0={rfuse0} r1={rfuse1} r2={rfuse2} r3={rfuse3} r4={rfuse4} r5={rfuse5} r6={rfuse6} r7={rfuse7}
+ r8={rfuse8} r9={rfuse9} r10={rfuse10} r11={rfuse11} r12={rfuse12} r13={rfuse13} r14={rfuse14} r15={rfuse15}

* BENCH-MODEL FUSES AND BIT DEVICES
* Fuse values are the instance's r0..r15 (ohm), by default the deck's rfuse0..rfuse15, so each
* column of the array takes its own. Each bit device serves read and program. 200u/0.45u hv in
* 20 fingers has about 100 ohm at ss, -40 C with its gate at 0.9 V, and about 6 ohm at 3.0 V,
* where it carries the program current.
rf0 bf f0 {r0}
xmb0 f0 g0 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf1 bf f1 {r1}
xmb1 f1 g1 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf2 bf f2 {r2}
xmb2 f2 g2 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf3 bf f3 {r3}
xmb3 f3 g3 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf4 bf f4 {r4}
xmb4 f4 g4 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf5 bf f5 {r5}
xmb5 f5 g5 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf6 bf f6 {r6}
xmb6 f6 g6 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf7 bf f7 {r7}
xmb7 f7 g7 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf8 bf f8 {r8}
xmb8 f8 g8 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf9 bf f9 {r9}
xmb9 f9 g9 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf10 bf f10 {r10}
xmb10 f10 g10 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf11 bf f11 {r11}
xmb11 f11 g11 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf12 bf f12 {r12}
xmb12 f12 g12 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf13 bf f13 {r13}
xmb13 f13 g13 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf14 bf f14 {r14}
xmb14 f14 g14 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
rf15 bf f15 {r15}
xmb15 f15 g15 vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u

* WIRE LOADS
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
