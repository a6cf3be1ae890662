* otter-fuse for the program benches: the IP with rows 3 to 15 in one row driver of m = 13
* The program bench programs row 1 and ends as its walk leaves row 2, the reset bench ends as the
* walk's first row rises, and the supply-order bench raises no row, so rows 3 to 15 stay low
* through each run: their drivers take the same mode, rd and vwl, and each holds its bit device's
* gate at vss. One driver of m = 13 on wl4 carries the thirteen drivers' load on mode, rd, vwl and
* vdd and holds the thirteen gates, so the wordline supply's load on entry and return and the idle
* drivers' overstress stay those of the IP. wl3 rises only at the program bench's last clock edge,
* after the last read, and drives nothing here. With rows 4 to 15 in one driver, runs at slow,
* fast and sf gave every figure within 0.05% of the whole IP's but the peak current into VDD on
* entry, a spike a fraction of a nanosecond wide whose height follows the time steps: 0.079 mA
* against the whole IP's 0.058 mA at fast, -40 C, 8 uA, 100 ohm, with 0.0093 pC against
* 0.0098 pC. Each line but xcolumn's and the drivers' of rows 3 to 15 is that of
* cells/otter_fuse.spice, and a test holds them equal; the posts refuse a run in which row 4
* rises.
.subckt otter_fuse_rows vdd vss vprog clk rst_n prog addr0 addr1 addr2 addr3 ibias
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done

* READ PATH
* nwell joins vg here, which ties the gate and well of every body-biased PMOS
xcore ibias ren sae bl dout vg vg vdd vss sense_core
xswitch bl bf ren vss column_switch
xcolumn bf g0 g1 g2 g4 g4 g4 g4 g4 g4 g4 g4 g4 g4 g4 g4 g4 vss fuse_column

* ROW DRIVERS
xdriver0 wl0 mode rd g0 vwl vdd vss row_driver
xdriver1 wl1 mode rd g1 vwl vdd vss row_driver
xdriver2 wl2 mode rd g2 vwl vdd vss row_driver
xdriver4 wl4 mode rd g4 vwl vdd vss row_driver m=13

* PROGRAM PATH
xsupply vsel mode rd vwl vdd vprog vss wl_supply
xheader pulse ren vsel ibias bf vwl vdd vprog vss prog_header

* SEQUENCER
xseq vdd vss clk rst_n prog addr0 addr1 addr2 addr3 dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done otter_fuse_seq
.ends otter_fuse_rows
