# otter-fuse design notes

## Sense

The sense is current-mode. A source-follower clamp holds the selected fuse near 38 mV at the
trip, a PMOS mirror copies the current of a 550 ohm reference leg onto the column's clamp drain
X, and a StrongARM compares X with the mirror's gate VG at the strobe. At 0.9 V and slow, -40 C
the mirror's VSG, the clamp's VDS, the row path and the fuse leave little headroom, so the
mirror PMOS have gate and n-well tied. Their source-well junction is forward-biased by VSG,
which lowers |VT| by about 75 mV and holds them in moderate inversion (VSG 0.42 V where a
plain well needs 0.51 V). The StrongARM's input pair sits in the same well on VG.

```
 vdd ──┬──────────────────────────────┬──────────────────────────────────────────────
       M1 ◄── VG: gates and wells ──► M2
       │ VG      22 kohm X to VG      │ X ──── StrongARM ──── SR latch ──── dout
      Mcr ◄──────────── VC ─────────► Mcc        inp = X, inn = VG, strobe sae
       │ blr                          │ bl
      Mir (hv, ren)        Rb   Rb   Mi (hv, ren)           column isolation
       │                   │    │     │ bf ◄──── Mh (hv PMOS, 16 mA from vprog) ◄── pulse
      550 ohm rppd        ren  ren    fuse k
       │                              │ f_k
      Mbr (hv, ren)                   Mb_k (hv) ◄── g_k ◄── row driver k ◄── wl[k]
 vss ──┴──────────────────────────────┴──────────────────────────────────────────────
                                                 g_k swings to vwl: VDD in read, vprog in program

 VC: ibias into a diode and 1.5 kohm, then 1 kohm to VC, which has 1 pF to vss
```

X has no switch to VG. A 22 kohm rppd from X to VG carries no current at the trip, where X
equals VG, and sets the time constant of X near 1 ns at slow, -40 C, so X settles from either
rail by the strobe and a read does not depend on the bit before it.

The read is not settled at the earliest strobe that the ports allow, 9 ns after the row edge
at 45% duty. Between two rows the bit devices are all below their VT for about 4.8 ns at slow,
-40 C, so bl rises by about 20 mV with no fuse on it, the clamp's current halves and X climbs
to about 220 mV over VG (doc/read_lift.rst). A 300 ohm read after a programmed one then needs
most of the cycle to bring X under VG, while an 800 ohm read after a 300 ohm one lives on that
lift, since its settled X - VG is only about 40 mV against a sigma of about 9 mV. We keep the
read as it is. The reads are right over mismatch at 45% duty, but the 300 ohm read's margin
at -40 C is under its design target (signoff/pending, and doc/failures.rst, Settled read, for
what was tried).

Each strobe is launched by flops, as the rows are, so the time from a row's edge to its strobe
is the clock's high time plus a skew of a few gate delays, which make gates measures at slow. The falling-edge flop of the strobe
block toggles in every cycle that sense enables, a rising-edge flop follows it, and sae is their
XOR. On the kit's transistor cells of the routed sequencer at slow, 0.9 V, -40 C the rows come
2.05 ns after their clock edge and the strobe 0.09 to 0.28 ns later after its row than the high
time (make gates, doc/gates.rst). A strobe gated straight from the falling edge came 0.22 ns
early there, and the 300 ohm read after an open fuse misread at 8 uA with vprog grounded
(doc/failures.rst, Strobe early against its row at slow). The mc bench moves its strobes by the
measured skew in the runs of reads_after_open.

## Programming

The column is 1T1R. Every fuse hangs from the fuse line bf to its own node f_k, and one hv bit
device Mb_k (200u/0.45u) from f_k to vss serves read and program. Its gate g_k swings to the
wordline supply vwl, which wl_supply makes from VDD in a read and from vprog in program. The
column isolation Mi keeps vprog away from every lv device of the sense core, and its replica
Mir and the bit device's replica Mbr sit in the reference leg, so the trip stays at 550 ohm of
fuse. In program ren stays low, vwl switches to vprog with every row low, the addressed row
rises, and the program header drives about 1080 times ibias into bf for PROG_CYCLES cycles (250 by
default, 5 us at 50 MHz). The fuse line is held at vss whenever neither a read nor a program is
on, so it cannot drift up with vprog. The walk then reads every row as after a plain reset.

- The header takes ibias in program through its own reference, two stacks of eight 160u/1u
  lv NMOS in series. Their threshold lies about 90 mV under that of the clamp bias's 0.45u
  diode, so they draw 85 to 93% of ibias, and their area holds the program current to under
  1% a sigma of mismatch. The copy goes through a 1:5 lv PMOS stage, a 1:8.46 lv NMOS stage
  under an hv cascode (whose gate comes from a replica stack fed from vwl) and a 1:30 hv PMOS
  mirror of 3600u/0.6u onto bf, which stays within 5% of saturation with 0.42 V across it.
  The pulse switches the NMOS stage's source. While the IP is idle the stacks' gates follow
  ibias through 200 kohm, so they are settled when a program starts.
- A row driver switches g_k from VDD-domain signals in a read. wl drives only a local inverter.
  A falling row lifts the output PMOS's gate through an hv NMOS follower from VDD, and a pair
  of hv PMOS gated by mode takes it the rest of the way to vwl, while a read pull-down (an lv
  switch under an hv cascode on rd) discharges g_k. A rising row acts through a second inverter
  with a weak PMOS, so the last row falls below 0.3 V before the next one passes it at every
  corner. In program an hv level shifter flips with vwl at vprog, its inputs straight from the
  VDD domain, and the read pull-down is off. The follower cuts the output PMOS's current within
  a few hundred picoseconds of a falling row, so the output stage no longer fights its
  pull-down, which halved the charge each read draws.
- wl_supply's VDD switch (800u) has its well on vwl, and the vprog switch (8u) its well on the
  higher of vprog and vwl. Each switch that is off has its gate at its higher terminal. Into
  program, the vprog switch's gate is pulled down only once a sense copy of the VDD switch shows
  it off. Back from program, vwl is drained only once a sense copy of the vprog switch shows it
  off, and mode follows vwl down until vwl is under VDD, so the VDD switch turns on with vwl
  below VDD. No current flows from one supply into the other in either direction.
- rd, which enables the read pull-downs, is the NOR of vsel and mode, so after a reset during
  the pulse the programmed row falls before any read pull-down acts on it, and the return keeps
  the order of the normal sequence.
- With VDD absent every program switch stays off. The header's enable is held low by a
  resistor, and the vprog switch's gate is held at its well.

## Layout

The sense core (the read path above with the reference leg's replicas, but not the column
isolation, the column, its drivers, wl_supply or the header) is drawn flat by
layout/sense_core.py, which places the kit's PCells and draws every wire with gdstk, and is
checked and extracted by signoff. Both IPs use this one drawing. It measures 193.9 um by
24.3 um (4717 um2). The 1 pF MIM lies over the clamp bias and the bleeds, at the left. The
five column cells (bit_column, column_switch, column_select, header_output and
column_program) are drawn by a script each and signed off alone in their own configurations
(README, Drawn column cells; CI runs the first three), but the IPs still simulate their
schematics. The row drivers,
wl_supply and the header reference are not drawn yet, and keep estimated wire loads in their
cells.

![sense core layout](doc/plots/layout.png)

- The mirror is one row of 34 fingers of 6.25 um: sixteen pairs around their own drain in
  ABBA order (M1, M2, M2, M1, ...), starting and ending on a vdd strip, with a dummy finger on
  vdd beyond each end. The input pair shares its well, which has an n+ ring on the nwell port
  and a p+ ring on vss round it.
- The clamp pair is eight two-finger islands in ABBA ABBA, each around its own drain, with a
  dummy finger on vss between islands and at both ends. x, vg, bl and blr run over it on
  Metal2, and x and vg go straight on into the mirror.
- The bleed and reference rppd stand side by side over their ren switches, with a dummy strip
  at each end. The 22 kohm X load is twenty strips in series above the clamp pair.
- Mbr and Mir form one row of nmosHV fingers of 20 um under one thick-oxide marker, between
  the reference leg and the clamp pair, with a p+ tie on vss rising from the rail in the gap
  between the two, so that every part of their diffusion is within 20 um of a substrate tie.
  bl leaves on a 2.5 um Metal3 bar along the core's top edge over the clamp pair, where the
  column isolation or the array's bitline will land. Mi
  stood in the same row until it left the core for the array's column selects, which took
  18.4 um off the core's width.
- The rest of the StrongARM and the SR latch form one NMOS and one PMOS row with a Metal3
  channel between them.
- The drawing reads every device size from the cells, so a change of size redraws with the
  same wiring. Each block's wire loads left its cell once drawn, because the extraction
  supplies them.
- Magic's extraction gives every finger its own MOSFET (144 in the core). The benches take it
  with parallel fingers merged into one device of the same total width, finger count and
  summed junction areas and perimeters (43 MOSFETs, otter_fuse/fingers.py, made by make from
  the GDS), never with m, because copies made with m share one mismatch draw. The kit's lv
  models scale their outer fringe capacitance by 1/ng, so the fringe that merging loses is put
  back as capacitors from gate to drain and to source, which on single devices bring the gate
  capacitance back within 1e-4. signoff holds the merged netlist to LVS and to Magic's
  capacitance through the cell's extracted key; `-D core_netlist=` runs any bench on Magic's
  own netlist. On the access bench's runs at slow and fast the two netlists gave the same
  misreads, VSG within 0.02%, fuse voltage within 0.05%, gate rise and row gap within 0.33%,
  and well current within 2.1% (a few nA apart when cold). The access time differed by up to
  1.5% (13.600 ns against 13.394 ns at slow) and the read history by up to 3.2% at slow and
  0.83 mV at fast, where it is about 1 mV. Rerun at 0.05 ns steps and reltol 1e-4, the two
  agreed on the access time within 0.03% and on the history within 0.04 mV, so the difference
  is where the time steps fall at the bench's 0.5 ns. Without the fringe capacitors the slow
  history fell from 12.3 mV to 7.8 mV. One mc sample at slow gave the same bits, offset and
  trip, and took 2.48 s of CPU in place of 3.65 s, and an access run 20.4 s in place of 24.0 s
  (medians of five runs each, on a busy machine).

## Blocks

| file | contents |
|---|---|
| cells/fuse_column.spice | 16 bench-model fuses (rfuse0 to rfuse15) between bf and each drain of one bit_column, with the column's estimated wire loads |
| cells/bit_column.spice | the sixteen 200u/0.45u hv bit devices as drawn, with the fuse line bf as a port that no device touches |
| cells/row_driver.spice | one row's driver: VDD-domain read edges, a level shifter for program |
| cells/wl_supply.spice | the wordline supply vwl, from VDD in read and vprog in program |
| cells/prog_header.spice | the 16-fuse IP's program header: header_reference, one header_output onto bf, and the fuse line's hold |
| cells/header_reference.spice | the header's own reference on ibias, its lv stages, the hv cascode, the 1:30 mirror's diode on hg and its off switch, shared by both IPs |
| cells/header_output.spice | the 1:30 side of the header's mirror, nine 400u/0.6u hv PMOS |
| cells/column_program.spice | the array's column output: a header_output whose gate is switched to hg by pcol, and the column's fuse-line hold |
| cells/program_wires.spice | the array's program wires at wcs from its floorplan: the vprog strap, the output sources' straps, the drain lines and the columns' vss |
| cells/column_switch.spice | Mi, the hv column isolation between the column's bf and the core's bl, outside the core |
| cells/clamp_bias.spice | replica diode and 1.5 kohm rppd from ibias, 1 pF MIM on VC, bitline hold |
| cells/clamp_pair.spice | matched 48u/0.45u clamps and the two 1 kohm bleeds, switched by ren |
| cells/ref_leg.spice | 550 ohm rppd between Mir and Mbr, the replicas of Mi (or a column select) and a bit device |
| cells/mirror.spice | gate-and-well-tied 100u/0.45u mirror pair and the 22 kohm X load |
| cells/strongarm.spice | PMOS-input StrongARM with its pair in the VG well |
| cells/sr_latch.spice | NOR latch, cleared while ren is low, and the dout buffer |
| cells/sense_core.spice, cells/otter_fuse.spice | the levels above, which the decks include |
| cells/column_select.spice | the array's column select: Mi's device under a local driver that breaks before it makes |
| cells/array_row_driver.spice | the array's row driver, row_driver's structure sized for sixteen bit-device gates and the 20 ns row cycle |
| cells/otter_fuse_array.spice | the 256-bit array: the core, seventeen selects, sixteen columns and drivers, wl_supply, the idle header and the sequencer |
| layout/sense_core.py, layout/plot.py | the drawing of the sense core and its picture |
| layout/bit_column.py | the drawing of the bit column and its drawn resistance at wcs |
| layout/column_switch.py, layout/column_select.py | the drawings of the column switch and of the column select, which places the switch's GDS |
| layout/header_output.py, layout/column_program.py | the drawings of the header output, with the map of its fingers by device, and of the column program cell, which places the output's GDS |
| otter_fuse/views.py | the benches' reduced views of the drawn cells, written to build/views/ from the merged extractions: live rows as drawn and idle rows merged, idle column outputs as one device, and the level shifts and holds of idle columns held by one of them |
| signoff/bit_column.toml, column_switch.toml, column_select.toml; signoff/header_output.toml, column_program.toml | each drawn cell signed off alone on its locked row, the last two in make program-cells rather than CI; benches/bit_column.sp, switch.sp, select.sp, header.sp and column_program.sp are their benches |
| rtl/otter_fuse_seq.sv | the 16-fuse sequencer: read walk and shadow register |
| rtl/otter_fuse_array_seq.sv | the array's sequencer: row-by-row walk, row-gated shadow register of 256 bits; otter_fuse_array_seq_cosim.sv is its top for co-simulation |
| rtl/otter_fuse_program.sv, rtl/otter_fuse_strobe.sv | what both sequencers share: reset synchroniser, program request and sequence, and the strobe, launched by a falling-edge and a rising-edge flop |
| rtl/otter_fuse_clock_gate.sv | the clock gate of the array's row registers |
| benches/sequencer_cosim.spice | the sequencer in Icarus through d_cosim, behind the kit stdcells of its netlist on the nodes that it drives or reads inside the IP (the cells on the IP's own pins are left out); clk is a digital node |
| benches/clock.spice, benches/clock_50mhz.txt | the co-simulated benches' 50 MHz clock as digital events (a d_source on the vectors that otter_fuse/clock.py writes), each edge a stop of the analog solver and handed to Icarus 1 ps after it; the posts read the edges from the same vectors |
| benches/ | the decks and their posts; column.spice, column_read.spice, strobes.spice, wordlines.spice, access_reads.spice, program_ip.spice and walk.spice are the stimulus that several decks share. program_mc.sp runs the header with its reference, the sense core's clamp bias and column switch, and the fuse column with a bench fuse, over mismatch, and program_reset.sp asserts rst_n in the middle of the pulse. program_rows.spice is the IP with rows 3 to 15, which the program, reset and supply-order benches never raise, in one driver of m = 13. header_read.spice holds the header's read state, with its nine outputs in one device, for the access and mc benches and the model's block runs, and column_read.spice adds the wordline supply's read state for the mc bench and the block runs. The access and mc benches hold their idle rows as one fuse and one bit device of the summed width, and a bench that drives fewer than sixteen rows sets seq_rows, so that the sequencer's view leaves out the wordline buffers that nothing loads |
| benches/array_*.sp, benches/array_*.spice | the array's benches, array_rows.spice (the array with rows 2 to 15 lumped, and the outputs of columns 0 to 14 as one device each, from the views of the drawn cells; array_column_rows.spice places the bench fuses on the drawn resistance) and array_sequencer_cosim.spice (the array's sequencer in Icarus through d_cosim, behind kit buffers on the lines that it drives inside the IP). array_program_ip.spice is the stimulus of the program and reset benches, and array_records.py writes their record files |
| benches/breakdown/ | the configurations of make supply-breakdown, outside CI |
| synth/ | Yosys synthesis on sg13g2_stdcell, and the sequencer's SPICE view on the kit's cells, which Yosys writes for either sequencer (synth/otter_fuse_seq_spice.tcl with the top as SYNTH_TOP) behind the kit input buffers and output drivers that synth/seq_view.py puts on every pin. The array's views are flat: rows 1 to 15 of the register as one copy for the walks, and for the supply bench only the cells that its window switches |
| flow/ | both sequencers through the stock OpenROAD flow by flow/run_flow.py: the settings they share (common.mk, sequencer.sdc), each one's own configuration and constraints, and the timing at each corner |
| model/ | the real-number models of both IPs (otter_fuse_model.sv, otter_fuse_array_model.sv, on the laws of sense_laws.svh), their benches and their block-run decks |
| rtl/tb_otter_fuse_seq.sv, rtl/tb_otter_fuse_array_seq.sv, rtl/tb_program_checks.svh | the sequencers' self-checking benches around the models, and the program-sequence checks that they share |
| otter_fuse/ | measurement (overstress.py flattens the cells for the overstress figures), the model's parameter runs, the datasheet's tables and curves, the sweeps and the full-length program's record |
| doc/datasheet.rst | the datasheet |

## The 16 by 16 array

otter_fuse_array is the 256-bit macro of a key store, a second IP from the cells of the 16-fuse
IP with its own configuration, signoff/otter_fuse_array.toml. Sixteen columns of sixteen fuses
share one sense core. Each column's fuse line bf_c reaches the core's bitline bl through its own
column select Ms_c, the 400u/0.45u hv NMOS of the column isolation under a local driver, and each
of the sixteen row drivers drives its row's bit devices in every column. It reads on
transistors at every corner, and programs any one of its 256 fuses from vprog through the
16-fuse IP's header reference and an output of its own in each column.

```
                 ┌── Ms_park ── 534 ohm rppd           park: ren high, no column selected
 bl ──┬──────────┼──── Ms_0 ── bf_0 ────── Ms_1 ── bf_1 ─── … ─── Ms_15 ── bf_15
      │ sense    │     col0      │ fuse (k,0)      │ fuse (k,1)             │ fuse (k,15)
      │ core     │               │ f_k0            │ f_k1                   │ f_k15
      │ (Mir and │               Mb_k0 ◄─ g_k ─────┼─ Mb_k1 ◄─ g_k ── … ────┼─ Mb_k15 ◄── array_row_driver k ◄── wl[k]
      │ Mbr in   │               │ vssc_0          │                        │
      │ ref_leg) │  drain lines  │ out_0           │ out_1                  │ out_15
                                Mh_0 ◄─ hg or src  Mh_1                     Mh_15      column outputs in one bank (pcol)
                                 └──── src_c straps ── vbank ── diode of the header reference (hg) ── vprog
```

A column select turns on only once an enable delayed by a 0.7u/0.5u PMOS is up, and the fall of
its col turns it off at once, so no two selects conduct together (column gap at least 0.24 ns
in every run of the access bench, at fast, -40 C). park is a seventeenth one-hot select of the
sequencer. Whenever ren is high and no column is selected it holds bl on an rppd of the
reference's size, so bl stays near its read level between rows. Left unloaded through a 20 ns row cycle, bl rose to about 0.16 V at fast,
and the first read of each row put 0.13 V across a 300 ohm fuse (doc/failures.rst). The array's
row driver has row_driver's structure, with an output PMOS of 480u for sixteen gates, and takes
12.6 pC a row edge at tt on its own bench, where the 16-fuse driver scaled to sixteen gates
takes about 40 pC.

| port | direction | function |
|---|---|---|
| vdd, vss, vprog, clk, ibias | | as for the 16-fuse IP |
| rst_n | input | active low, asserted asynchronously, released through two flops; its release starts the walk |
| prog, addr[7:0] | input | static around the release of rst_n, which samples them; addr[3:0] is the row and addr[7:4] the column, and prog high programs fuse (addr[3:0], addr[7:4]) into q[addr], then reads |
| q[255:0] | output | shadow register, q[16c + k] the fuse of row k and column c, zero from reset until done rises |
| done | output | high once all 256 fuses are read; the read path is then off |

The walk is row by row. Cycle 0 is the first rising edge after the release of rst_n, as in the
16-fuse walk.

| cycle | event |
|---|---|
| 2 | ren and park rise, with no row and no column selected |
| 3 + 17k | row cycle of row k: wl[k-1] falls and wl[k] rises, park stays high |
| 4 + 17k + c | col[c] rises as col[c-1] (park for c = 0) falls; sae strobes half a period later |
| 5 + 17k + c | q[16c + k] takes dout |
| 275 | col15, wl15, park and ren fall and done rises, 274 cycles (5.48 us at 50 MHz) after the synchronised release |

The shadow register's clock is gated by row with sixteen sg13g2_lgcp_1, each open only in its
row's column cycles, so the fifteen idle rows' bits see no clock edge. The array's sequencer
(1365 cells in Yosys) shares the reset synchroniser, the program request and sequence and the
strobe with the 16-fuse sequencer. Its self-checking Icarus bench runs
around the array's real-number model (make array-logic-bench), and shares its program-sequence
checks with the 16-fuse bench (rtl/tb_program_checks.svh).

### Array program path

The array shares the 16-fuse IP's header reference (cells/header_reference.spice): the
reference stacks on ibias, the lv stages, the hv cascode and the 1:30 mirror's diode on hg.
Each column has its own column_program, a 3600u/0.6u hv PMOS output onto its fuse line bf_c,
nine devices as in the 16-fuse header. Its gate hgc is passed to hg by an hv PMOS while pcol_c
is high and held at the output's own source otherwise, through a level shift from the VDD
domain like the header's own off switch, so with VDD absent every output stays off. Each
column also has its own fuse-line hold on NOR(ren, pcol_c), so while a fuse is programmed the
other fifteen fuse lines sit at vss. The sequencer drives pcol with the addressed row.

With prog high the sequence is that of the 16-fuse IP, with the pulse ROW_TO_PULSE cycles
after the addressed row rises:

| cycle | event |
|---|---|
| 2 | vwl switches to vprog, every row low |
| 2 + VWL_CYCLES | row addr[3:0] and pcol[addr[7:4]] rise (VWL_CYCLES is 8) |
| 2 + VWL_CYCLES + ROW_TO_PULSE | the pulse starts and lasts PROG_CYCLES (250); ROW_TO_PULSE is 4 in the array and 1 in the 16-fuse IP |
| one and two cycles after the pulse | the row and pcol fall, then vwl switches back to VDD |
| VWL_CYCLES later | ren rises, and the 274-cycle walk follows as after a plain release |

A programmed row charges sixteen bit-device gates to vprog and pulls vwl down to 2.09 V
(vprog 3.0 V) and 2.49 V (3.6 V) at slow, -40 C. The row then reaches 95% of vprog 60.0 ns and
61.1 ns after wl, so the array's pulse starts 80 ns after the row, with the row at 98% of
vprog (array_program runs at slow, -40 C, 8 uA, 300 ohm, this commit's cells before CI).

The header's NMOS stage is 1:8.46, which centres the program current over mismatch for both
IPs: in 200 fixed-seed samples the least is 6.7% (16-fuse) and 6.2% (array, far column) over
8 mA at slow, -40 C, 8 uA, 300 ohm and vprog 3.0 V, and the most 6.2% and 6.5% under 16 mA at
fast, -40 C, 12 uA, 100 ohm and vprog 3.6 V. The most is at -40 C, about 2% over the figure at
105 C. The gain is about 1080 times ibias.

The wires of the program path are resistors at wcs in cells/program_wires.spice, from this
floorplan. Columns stand at 40 um pitch and are 320 um tall, with their rows running across.
The header's reference and the output bank sit left of column 0 at the array's foot. The bank
is a 4 by 4 block of 80 um places around the mirror's diode, under a TopMetal2 vprog plate, and
output 15, of the far column, takes a corner of the bank and the longest drain line. Sheet
resistances are the kit's wcs values (Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021,
TopMetal2 0.0145 ohm/sq); vias and the straps inside each device are left out.

| wire | drawn as | resistance |
|---|---|---|
| vprog, pin to the diode's node vbank | 40 um TopMetal2 for 100 um, then half the plate, 3 sq | 43.5 mohm |
| an output's source strap from vbank | across the 80 um plate, 1 to 3 sq | 14.5 to 43.5 mohm (0.70 mV at 16 mA at a corner) |
| drain line, bank to column c's foot | 8 um TopMetal1, 540 to 1020 um (67.5 to 127.5 sq) | 1.42 to 2.68 ohm (column 15 the most) |
| column vss, over the column and along the foot to the pin | 30 um TopMetal2 strap (10.7 sq), 40 um bus | 0.191 to 0.408 ohm (column 15 the most) |

The fuse line inside each column (about 320 um of 6 um Metal3, 5.5 ohm at wcs) is not in
program_wires yet; we estimate that it costs about 0.4% of the program current at the low end.
The wire resistors stay at their wcs values at every corner and have no temperature
coefficient, so at fast they take a little more current than the kit's bcs metal would.
