# otter-fuse

otter-fuse is the eFuse macro of an SoC's boot-configuration and key store, on IHP SG13G2. One
column of 16 fuses is read at power-up into a shadow register, and one fuse at a time can be
programmed from a second supply, vprog, on sg13_hv devices. The read is built to give zero
misreads over corners and mismatch from 1.32 V down to 0.9 V, and from -40 C to 105 C. An
unprogrammed fuse is at most 300 ohm and a programmed one at least 1 kohm. The datasheet is
doc/datasheet.rst. A second IP, otter_fuse_array, reads 256 fuses in 16 columns through the
same sense core and programs any one of them (see The 16 by 16 array below).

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
column isolation, the column, the row drivers, wl_supply and the header are not drawn yet,
and keep estimated wire loads in their cells.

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
  the reference leg and the clamp pair. bl leaves on a 2.5 um Metal3 bar along the core's top
  edge over the clamp pair, where the column isolation or the array's bitline will land. Mi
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

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 0.9 V to 1.32 V |
| vprog | supply | 3.0 V to 3.6 V to program; 0 V, or 3.0 V to 3.6 V, while reading; either supply may come up first |
| clk | input | 50 MHz, 45 to 55% duty; a slower clock reads correctly with a longer access time |
| rst_n | input | active low, asserted asynchronously, released through two flops; its release starts the walk. Held low for at least 100 ns when it ends a program sequence, so that vwl is back at VDD before the walk |
| prog, addr[3:0] | input | static around the release of rst_n, which samples them; prog high programs row addr, then reads |
| ibias | input | 10 uA (within 20%) into the pin, valid at least 100 ns before rst_n is released |
| q[15:0] | output | shadow register, zero from reset until done rises |
| done | output | high once all 16 rows are read; the read path is then off and draws only ibias |

With prog low the walk takes 19 cycles from the synchronised release: ren rises at cycle 2 with
no row selected, wl[k] at cycle 3 + k, the strobe sae half a period after each wordline, and
done at cycle 19 (380 ns at 50 MHz). With prog high:

| cycle | event |
|---|---|
| 2 | vwl switches to vprog, every row low |
| 2 + VWL_CYCLES | the addressed row rises (VWL_CYCLES is 8) |
| 3 + VWL_CYCLES | the pulse starts and lasts PROG_CYCLES (250) |
| 3 + VWL_CYCLES + PROG_CYCLES | the pulse ends |
| one and two cycles later | the row falls, then vwl switches back to VDD |
| 2 VWL_CYCLES + PROG_CYCLES + 5 | ren rises, and the walk follows as after a plain release |

The header is never on while ren is high, while no row or two rows are selected, or while vwl is
not at vprog, and a reset ends the pulse at once.

## Blocks

| file | contents |
|---|---|
| cells/fuse_column.spice | 16 bench-model fuses (rfuse0 to rfuse15) on 200u/0.45u hv bit devices |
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
| rtl/otter_fuse_seq.sv | the 16-fuse sequencer: read walk and shadow register |
| rtl/otter_fuse_array_seq.sv | the array's sequencer: row-by-row walk, row-gated shadow register of 256 bits; otter_fuse_array_seq_cosim.sv is its top for co-simulation |
| rtl/otter_fuse_program.sv, rtl/otter_fuse_strobe.sv, rtl/otter_fuse_clock_gate.sv | what both sequencers share: reset synchroniser, program request and sequence, strobe gate, clock gate |
| benches/sequencer_cosim.spice | the sequencer in Icarus through d_cosim, behind the kit stdcells of its netlist on the nodes that it drives or reads inside the IP (the cells on the IP's own pins are left out) |
| benches/ | the decks and their posts; column.spice, column_read.spice, strobes.spice, wordlines.spice, access_reads.spice, program_ip.spice and walk.spice are the stimulus that several decks share. program_mc.sp runs the header with its reference, the sense core's clamp bias and column switch, and the fuse column with a bench fuse, over mismatch, and program_reset.sp asserts rst_n in the middle of the pulse. program_rows.spice is the IP with rows 4 to 15, which the program bench never raises, in one driver of m = 12, and column_read.spice holds the header's and the wordline supply's read state for the mc bench and the model's block runs |
| benches/array_*.sp, benches/array_*.spice | the array's benches, array_rows.spice (the array with rows 2 to 15 lumped, and the outputs of columns 0 to 14 as one device each) and array_sequencer_cosim.spice (the array's sequencer in Icarus through d_cosim, behind kit buffers on the lines that it drives inside the IP). array_program_ip.spice is the stimulus of the program and reset benches, and array_records.py writes their record files |
| benches/breakdown/ | the configurations of make supply-breakdown, outside CI |
| synth/ | Yosys synthesis on sg13g2_stdcell, and the sequencer's SPICE view on the kit's cells, which Yosys writes behind the kit input buffers and output drivers of synth/otter_fuse_seq_io.v |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and its timing at each corner |
| model/ | the real-number model of the sense core, column and program header, its access bench, and its block-run decks |
| otter_fuse/ | measurement (overstress.py flattens the cells for the overstress figures), the model's parameter runs, the datasheet's tables and curves, the sweeps and the full-length program's record |
| doc/datasheet.rst | the datasheet |

## Results

Every figure below is on the sense core as drawn and extracted, with its parallel fingers
merged, and with the column isolation, the column, its drivers, wl_supply and the header as
schematics. This commit's figures come from the `.ci/run` of commit 51b9239 on a fresh clone
(`signoff run` on signoff/otter_fuse.toml and signoff/sense_core.toml, both SIGNOFF PASS). The
last landing's figures are those of its README, from the `.ci/run` of commit f6b855e. The program bench holds rows 4 to 15, which it
never raises, in one driver of m = 12, and the make program record keeps the whole IP; the
program_mc operating points take the sense core's clamp bias and the column switch from their
cells. The mismatch rows use 200 fixed-seed samples at each temperature, and ibias is 10 uA
unless a row says otherwise.

| row | limit | last landing | this commit | worst at |
|---|---|---|---|---|
| pattern read, typical (read_typical) | 0 misreads | 0 | 0 | tt |
| pattern read, every corner (read_pattern) | 0 misreads | 0 at each corner | 0 at each corner | every corner |
| access time (access_time) | at most 20 ns | 13.39 ns | 13.39 ns | slow, 0.9 V, -40 C |
| misreads over mismatch (mismatch_reads) | 0 | 0 in 400 samples | 0 in 400 samples | slow, -40 C and 105 C |
| offset sigma, share of Iref (offset_sigma) | at most 6% | 3.25% (-40 C), 2.56% (105 C) | 3.25% (-40 C), 2.56% (105 C) | slow |
| selected-fuse voltage (fuse_voltage) | at most 0.1 V | 0.0757 V | 0.0757 V | fast, 1.32 V, 105 C |
| forward junction current (junction_current) | at most 2 uA | 0.055 uA | 0.055 uA | fast, 1.32 V, 105 C |
| supply current at 50 MHz, all fuses at 300 ohm (supply_current) | at most 560 uA | 440 uA | 440 uA | tt, 1.2 V, 27 C |
| mirror VSG (own row mirror_vsg) | at most 0.47 V | 0.425 V | 0.425 V | slow, 0.9 V, -40 C |
| junction current when hot (own row junction_slow_hot) | at most 2 uA | 0.150 uA | 0.150 uA | slow, 0.9 V, 105 C |
| selected-fuse voltage over ibias (own row fuse_voltage_bias) | at most 0.1 V | 0.0867 V | 0.0867 V | slow, 105 C, 12 uA |
| access bench misreads (own row access_misreads) | 0 | 0 | 0 | every corner, -40 C and 105 C, 8 and 12 uA |
| read history, 800 ohm after 300 ohm and after open (own row read_history) | at most 20 mV | 14.3 mV | 14.3 mV | slow, -40 C, 8 uA |
| 0.8 V misreads (stretch low_supply_reads) | 0 | 1 bit (the 300 ohm read) in each of the 200 samples at -40 C, 0 at 105 C (missed) | 1 bit (the 300 ohm read) in each of the 200 samples at -40 C, 0 at 105 C (missed) | slow |
| 800 ohm programmed limit (stretch programmed_800) | 0 | 0 in 400 samples | 0 in 400 samples | slow |
| core reads on a bench column (core_reads) | 0 misreads | 0 at each corner | 0 at each corner | every corner |
| DRC (kit's KLayout deck), LVS | 0 errors, match | 0 errors, match | 0 errors, match | sense_core |
| model against transistors, access time (model_agreement) | at most 15% | 2.65% | 2.65% | sf |
| model against transistors, decision time (own row model_decision) | at most 15% | 5.63% | 5.63% | fast |
| model's trip resistance (own row model_trip) | 408 to 735 ohm | 503 to 604 ohm | 503 to 604 ohm | fast to slow |
| model's misreads on the access reads (own row model_misreads) | 0 | 0 | 0 | every corner |
| sequencer's bench around the model (logic_bench) | 0 failures | 0 | 0 | RTL |
| unknown outputs after reset (logic_reset) | 0 | 0 | 0 | RTL |
| reads with vprog grounded and at 3.6 V (own row access_misreads_vprog), at 3.0 V (access_misreads_slow) | 0 | 0 | 0 | slow |
| access time with vprog grounded and at 3.6 V (own row access_time_vprog) | at most 20 ns | 13.40 ns | 13.40 ns | slow |
| row gap, vprog at the corner's value (own row row_gap) | at least 0 ns | 0.52 ns | 0.52 ns | fast, -40 C, 12 uA |
| row gap, vprog grounded (own row row_gap_grounded) | at least 0 ns | 0.59 ns | 0.59 ns | fast |
| row gap, vprog 3.6 V (own row row_gap_vprog_high) | at least 0 ns | 3.48 ns | 3.48 ns | slow |
| program current after the header settles (own row program_current) | 8 to 16 mA | 8.38 to 14.22 mA | 8.55 to 14.73 mA | slow, 105 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| program current over mismatch (own rows program_mc_low, program_mc_high) | 8 to 16 mA on every sample | 8.26 to 8.60 mA; 13.45 to 14.18 mA | 8.54 to 8.81 mA; 14.19 to 15.00 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C (105 C at the last landing), 12 uA, 100 ohm |
| most loaded unselected fuse during the pulse (own row unselected_current) | at most 10 uA | 0.069 uA | 0.083 uA | fast, 105 C |
| overstress, lv, program run (own row program_overstress_lv) | at most 1.45 V | 1.351 V | 1.359 V | fast, 105 C: the header's xnc, n2 to vss |
| overstress, hv, program run (own row program_overstress_hv) | at most 3.96 V | 3.732 V | 3.732 V | fast, -40 C: the wordline supply's xvs, vprog_on to vprog |
| misreads of the programmed row and its neighbours (own row program_misreads) | 0 | 0 | 0 | every run |
| vwl back before the walk, program with vprog 3.6 V (own row program_vwl_margin) | at least 0 ns | 73.7 ns | 73.7 ns | slow |
| current into VDD entering program (own rows program_entry_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0.079 mA, 0.0093 pC | 0.079 mA, 0.0093 pC | fast, -40 C, 8 uA, 100 ohm (the whole IP: 0.058 mA, 0.0098 pC) |
| reset in the pulse: current into VDD (own rows reset_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | 0 mA, 0 pC | fast and sf, vprog 3.6 V |
| reset in the pulse: overstress (own rows reset_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.347 V, 3.726 V | 1.347 V, 3.726 V | fast |
| reset in the pulse: vwl back before the walk (own row reset_vwl_margin) | at least 0 ns | 88.1 ns | 88.1 ns | sf |
| largest fuse current, vprog before VDD (own row vprog_first_fuses) | at most 10 uA | 2.34 uA | 2.34 uA | tt |
| overstress, vprog before VDD (own rows vprog_first_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.320 V, 3.602 V | 1.320 V, 3.602 V | fast; slow |

The planted faults are each caught in that run: the mirror's well on vdd reads mirror_vsg
0.505 V, the reference rppd at half length puts the model's trip at 260 to 314 ohm,
wl_supply's VDD switch with its well on vprog misreads 3 bits at slow with vprog at 3.6 V, the
header enabled with ren fails 6010 checks of the logic bench and the short row walk 123, and
the mirror's well tap on vdd fails LVS of the drawn core.

Notes on the figures:
- The program current is about 1080 times ibias, from the header's own reference, with the
  NMOS stage at 1:8.46 (1:8.2 at the last landing). Over mismatch it keeps at least 6% inside
  8 to 16 mA at both ends in both IPs, where the last landing kept 3.2% at the low end. The
  most is at fast, -40 C, about 2% over its figure at 105 C, so the high mismatch row
  (program_mc_high) now runs there. The header is now two cells that the array shares,
  header_reference and header_output, with the same devices.
- The design target for overstress is 95% of each limit (1.38 V lv, 3.76 V hv) in every run.
  The full-length program (`make program`, doc/program.rst, run on the cells and benches of
  this commit, which keeps the whole IP with all 16 drivers) reached 1.347 V lv and 3.732 V hv,
  on the wordline supply's xrnl and xvs, at fast and at fast, -40 C.
- The supply current fell by 80 uA with the row driver's follower, which stops the output
  stage fighting its read pull-down. Split by block at tt (make supply-breakdown,
  doc/supply_breakdown.rst), the sense core draws 229.8 uA, the sequencer 85.5 uA, wl_supply
  84.2 uA (most of it the row drivers' charge from vwl), the row drivers 30.0 uA from VDD and
  the bias source 10.8 uA, 440.3 uA in all, equal to the plain bench's total.
- The 0.8 V stretch row is still missed at -40 C. A copy of the mc bench that drove its rows
  from sources with the driver's 0.9 V edges read every bit at 0.8 V in 4 samples, so the slower
  hv row at 0.8 V is what costs the bit. The bit is the 300 ohm read: just before its strobe X
  is still 177 to 226 mV above VG in the 200 samples at -40 C (-17 to +29 mV at 105 C, and -71
  to -15 mV at 0.9 V, -40 C), as the mc bench's signal_mv prints it. It gates nothing and stands
  in signoff/pending. One of those 200 samples at 0.8 V, -40 C (sample 37) found its operating
  point only through ngspice's transient fallback, which signoff notes; every other operating
  point of the 800 samples converged.
- The core's netlist with its fingers merged moved the 16-fuse figures as follows. The access
  time fell from 13.60 ns to 13.39 ns, by where the time steps fall (see Layout). The offset
  sigma rose from 3.07% to 3.25% at -40 C and from 2.36% to 2.56% at 105 C. A merged device
  takes one width and one length mismatch draw where its fingers took one each, and the kit's
  2 nm length sigma alone would add about 0.1 point; that is an estimate, as no mismatch run
  kept the fingers apart. The model's decision time against the transistors went from 2.25% at
  tt to 5.63% at fast, with the model's block runs now on the merged core as well. Every other
  figure moved by less than 2%.
- The program bench holds rows 4 to 15 in one driver of m = 12. At slow, at fast, 105 C and at
  sf every figure came out within 0.05% of a run of the whole IP, but the peak current into VDD
  on entering program is a spike of a fraction of a nanosecond whose height follows the time
  steps: at fast, -40 C, 8 uA, 100 ohm it is 0.079 mA where the whole IP gives 0.058 mA, with
  0.0093 pC against 0.0098 pC.
- The trip sits near 600 ohm at slow, not at 550 ohm, because the reference is rppd at its wcs
  corner while the bench fuses are ideal resistors.
- doc/plots/layout.png is made by `make layout-plot` from the GDS. The other curves and the
  datasheet's generated tables come from `make datasheet` at commit 7d54504, before the
  programming path, and were not made again.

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
(1365 cells in Yosys) shares the reset synchroniser, the program request and sequence, the
strobe gate and the clock gate with the 16-fuse sequencer, and has a self-checking Icarus bench
of its own around a behavioural array (make array-logic-test, which make check runs).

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

### Array results

The array's benches simulate the drawn core's merged netlist, with the selects, columns,
drivers, wl_supply and header as schematics. array_read is the whole array with its sequencer
in d_cosim, built with its walk cut to rows 0 and 1 (WALK_ROWS = 2), so that it reads two rows
of every column. Rows 2 to 15, which that walk never raises, are one driver of m = 14 and one
bit device of m = 14 in each column (benches/array_rows.spice), and a test holds every other
line equal to the array's; the outputs of columns 0 to 14, which none of its benches
programs, are one device each of the nine's total size. It reads 0xA5C3 in row 0 and its
complement in row 1, bit c in column c, in one walk, so every column reads both fuse limits.
array_access reads two columns of two rows from ren low, on the sequencer's timing from
sources through kit buffers, with the other fourteen selects off on bl and their bit devices
on the two rows. Its reads are an open fuse, 300 ohm, 1 kohm after the row cycle and 300 ohm,
so dout moves on every read and the first read of each row, after the row cycle and park's
fall, is timed too. array_mc is array_access over 50 fixed-seed samples with the rows from
sources through the driver's 112 ohm output and a DC sweep of a test fuse for the trip.
array_program programs fuse (1, 15) of the far column (addr 0xF1) with a 10-cycle pulse and
reads the two-row walk after it; array_program_reset asserts rst_n 50 ns into the pulse;
array_vprog_first brings vprog up before VDD; array_program_mc holds the header reference,
the far column's output and its wires at the operating point. Figures are from the CI run
named under Run time (SIGNOFF OPEN, with every row that is not built in signoff/pending),
and those of the make targets from their records. The array's rising row reached 95% of vwl
12.8 ns after its clock edge at slow, before the first select 20 ns after it.

| row | limit | this commit | worst at |
|---|---|---|---|
| pattern read, typical (array_read_typical) | 0 misreads | 0 | tt |
| pattern read, every corner (array_read_pattern) | 0 misreads | 0 at each corner | every corner |
| access time, select edge to valid data, every read timed (own row array_access_time) | at most 20 ns (design target 16 ns) | 13.31 ns, the first read of row 0 | slow, 0.9 V, -40 C |
| selected-fuse voltage with the select's kick (own rows array_fuse_voltage_hot, _cold) | at most 0.1 V | 0.0830 V; 0.0804 V | fast, 105 C; fast, -40 C |
| column gap, vprog at the corner's value and grounded (own rows array_column_gap, _grounded) | at least 0 ns | 0.280 ns; 0.279 ns | fast |
| row gap, sixteen gates a row (own rows array_row_gap, _grounded) | at least 0 ns | 0.699 ns; 0.699 ns | fast |
| vwl from VDD at each row's first strobe (own rows array_vwl_strobe, _grounded) | at most 5% | 0.076%; 0.076% | slow |
| access bench misreads (own rows array_access_misreads, _grounded) | 0 | 0 | every corner |
| misreads over 50 mismatch samples (own row array_mismatch_reads) | 0 | 0, least sense signal 54.7 mV, offset sigma 3.22% | slow, -40 C |
| program current after the header settles, far column (own rows array_program_current_low, _high) | 8 to 16 mA | 8.50 mA; 14.59 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| largest program current over the pulse (own row array_program_peak) | at most 16 mA | 14.59 mA | fast, -40 C, 12 uA, 100 ohm |
| pulse start to the current settled within 2% (own row array_program_settle) | at most 250 ns | 116.3 ns | slow, -40 C, 8 uA, 300 ohm |
| most loaded fuse of another column during the pulse (own row array_program_other_columns) | at most 10 uA | 5.85 uA | fast, -40 C, 12 uA, 100 ohm |
| most loaded other fuse of the programmed column (own row array_program_unselected) | at most 10 uA | 0.065 uA | fast, -40 C, 12 uA, 100 ohm |
| overstress in the program run (own rows array_program_overstress_lv, _hv, _lv_sf, _hv_sf) | at most 1.45 V, 3.96 V | 1.382 V, 3.732 V; 1.055 V, 3.688 V | fast, -40 C; sf, vprog 3.6 V |
| misreads of the two-row walk after the pulse (own rows array_program_misreads_low, _high, _sf) | 0 | 0 | every run |
| vwl back before the walk's first row (own rows array_program_vwl_margin, _low) | at least 0 ns (design target 30 ns) | 62.7 ns; 51.8 ns | sf, vprog 3.6 V; slow |
| current into VDD entering program (own rows array_program_entry_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | fast, -40 C |
| reset in the pulse: current into VDD (own rows array_reset_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | fast and sf, vprog 3.6 V |
| reset in the pulse: overstress (own rows array_reset_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.372 V, 3.725 V | fast |
| reset in the pulse: vwl back before the walk (own row array_reset_vwl_margin) | at least 0 ns (design target 30 ns) | 69.1 ns | sf |
| vprog before VDD: largest fuse current, output drive (own rows array_vprog_first_fuses, _outputs) | at most 10 uA, 0.3 V | 2.12 uA; 0.068 V | tt; slow |
| vprog before VDD: overstress (own rows array_vprog_first_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.320 V, 3.602 V | fast; slow |
| array's model against transistors (array_model_agreement) | at most 15% | not built (pending) | |
| array sequencer's bench around the model, reset test (array_logic_bench, array_logic_reset) | 0 | not built (pending) | |
| array sequencer through the stock flow (array_flow_violations, setup and hold slack) | 0, at least 0 ns | not built (pending) | |

Recorded outside CI, by the make targets named:

| figure | limit | record | worst at |
|---|---|---|---|
| program current over 200 mismatch samples at each end, far column (make array-program-mc, doc/array_program_mc.rst) | 8 to 16 mA | 8.4988 to 14.9621 mA, 6.2% over 8 mA and 6.5% under 16 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| read over 200 mismatch samples at each temperature (make array-mc, doc/array_mc.rst) | 0 misreads, offset sigma at most 6% | 0; 2.99% (-40 C), 2.38% (105 C); least sense signal 53.7 mV | slow |
| supply current at 50 MHz, the sequencer on kit transistors (make array-supply; split by block in doc/supply_breakdown.rst) | at most 560 uA (design target 450 uA) | 524.2 uA | tt, 1.2 V, 27 C |
| full-length program of fuse (1, 15) and the whole walk after it, whole array (make array-program, doc/array_program.rst) | the program rows' limits | 9.02 to 10.80 mA, 0 misreads, 1.383 V lv, 3.725 V hv | slow; fast |

The planted fault, a column select's driver with its strong and weak devices swapped so that
it makes before it breaks, is caught in that run, where its column gap is -0.086 ns at fast and
below zero at two of the five corners.

- The array's pulse starts ROW_TO_PULSE = 4 cycles (80 ns) after the programmed row, whose
  sixteen gates reach 95% of vprog 60.0 ns after wl at slow with vprog 3.0 V and 61.1 ns with
  3.6 V. The largest current over the pulse is its settled figure at every run: the current
  rises with the header's mirror gate hg and never overshoots.
- The lv overstress of the program run at fast, -40 C is 1.382 V on wl_supply's xpn2, and
  1.383 V on its xpp1 in the full-length program at fast, both 0.2% over the 1.38 V design
  target and under the 1.45 V limit. The 16-fuse IP's wordline supply gives 1.347 V.
- Every other column's fuse line is held at vss by its own hold during the pulse. The
  5.85 uA in a fuse of another column comes from the program current's drop along the vss bus,
  about 2.4 mV at column 13, which drives each other column's programmed-row fuse through its
  hold.
- The overstress rows take the column selects' hv devices, which see a fuse line at vprog when
  a fuse opens, but not their lv drivers, which see only VDD. In those drivers the delayed
  enable is kicked to 1.74 V for about 80 ps when col falls at fast, -40 C (signoff/pending,
  column_select_kick).
- The supply current is 74 uA over its design target, because the sequencer draws 195 uA
  where the estimate allows about 118 uA (doc/supply_breakdown.rst). The analog blocks are at
  their estimates: 39.7 uA of row edges, 45.0 uA of selects and park, 233 uA of sense core.
- On its own bench (sixteen bit devices a row, wl_supply in read) the array's row driver takes
  its row to 95% of vwl 12.9 ns after the wl edge at slow, keeps vwl within 0.3% of VDD 20 ns
  after a row edge at every corner, and took its programmed row to vprog and back with at most
  1.339 V across an lv device and 3.705 V across an hv device at fast with vprog 3.6 V.

## Getting started

The machine needs ngspice, Icarus Verilog, Yosys, OpenROAD and `signoff` on PATH, the OpenROAD
flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2, and Python 3.11 or
later with its venv module and a connection to PyPI. Nothing is installed into the system Python.
The first make of a fresh clone makes a virtual environment in build/venv with the packages of
pyproject.toml (numpy, matplotlib, gdstk, klayout, psutil, pytest and pytest-xdist), which took 36 s, and makes
it again whenever pyproject.toml changes. Every recipe of the Makefile runs with build/venv/bin
first on PATH, so the bench posts and fault builds that signoff starts use it as well. When
signoff is run by hand, build/venv/bin must come first on PATH in the same way.

`make sim` is the main job. It reads 0xA5C3 and its complement through the whole circuit at tt,
1.2 V, 27 C and prints q and the misreads. On a fresh clone it also makes the environment, builds
the sequencer, draws the sense core and merges the fingers of its extraction; the read itself
took 70 s of one core at tt in the CI run named under Run time.

`make check` is the test command, and `.ci/run` calls it after it has installed any missing system
packages and checked the tools. CI aims at 30 minutes on 8 cores and at most 1.1 times the CPU
time of commit b596600 run the same way on the same machine. The fresh-clone runs of this work
took 22 min 8 s and 156.0 CPU minutes (0.95 times that of b596600) and 25 min 25 s and 174.5
CPU minutes (1.07 times), see Run time.

## Commands

| command | what it does |
|---|---|
| `make check` | the test command: builds everything, runs pytest on every core and the logic benches, then `signoff run` on signoff/otter_fuse.toml, signoff/sense_core.toml and signoff/otter_fuse_array.toml, and prints signoff/pending |
| `make tables` | gm/ID, fT, delay and junction tables of sg13_lv NMOS, PMOS and gate-well-tied PMOS at tt and ss (doc/tables.md) |
| `make size` | first-cut sizes for 0.9 V at the slow corner from those tables |
| `make sim CORNER=slow VDD=0.9 T=-40` | reads 0xA5C3 and its complement through the whole circuit and prints q and the misreads (typical corner by default) |
| `make mc N=200` | fixed-seed mismatch on the sense core at slow, -40 C and 105 C, with misreads and offset sigma |
| `make access CORNER=slow`, `make supply` | the access and supply benches while designing; `signoff sim signoff/otter_fuse.toml program --corner slow` runs the program bench the same way |
| `make layout` | draws build/layout/sense_core.gds, then runs signoff's DRC, LVS and extraction on it |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow, then the flow's DRC of the final GDS, each corner's slack and the route violations |
| `make model CORNER=tt` | the model's block runs of the extracted core at one corner, then the model and the transistors on the access bench's reads; inside signoff it takes signoff's corner |
| `make model-dc CORNER=tt` | the model's DC block run alone, which gives the trip resistance of own row model_trip (the model_dc bench) |
| `make logic-bench` | the sequencer's self-checking bench around the model, in Icarus |
| `make array-logic-test` | the array sequencer's self-checking bench around a behavioural array, at 16 rows and at the array_read bench's 2 rows |
| `signoff sim signoff/otter_fuse_array.toml array_access --corner slow` | the array's access bench while designing; `array_read` runs its two-row walks the same way |
| `make array-program` | the array's full-length program outside CI: the sequencer as built programs fuse (1, 15) of the whole array at slow and at fast, and the whole walk runs to done; it writes doc/array_program.rst, failures too, and exits non-zero when a run failed |
| `make array-mc` | 200 fixed-seed samples of array_mc at slow, -40 C and 105 C, outside CI; it writes doc/array_mc.rst with the misreads, offset and sense signal |
| `make array-supply` | the array's supply bench at tt on the sequencer's kit transistors, about 24 CPU minutes, outside CI |
| `make supply-breakdown` | both IPs' supply benches with each block's vdd behind a 1 milliohm sense resistor, outside CI; it writes doc/supply_breakdown.rst |
| `make datasheet` | every bench at every corner, the model, and access runs over temperature, then doc/characteristics.rst, doc/model_parameters.rst and the datasheet's curves (about 45 min on 8 cores) |
| `make threshold` | the recorded sweep of the trip resistance: 60 runs of the threshold bench on the extracted core, at every corner, -40 C and 105 C, ibias at 8, 10 and 12 uA, on time and late; it rewrites doc/threshold.rst and doc/plots/threshold.png, and exits non-zero when a run failed. Not run in CI |
| `make program` | the full-length program outside CI: the sequencer as built, with its 250-cycle pulse, programs row 1 at slow, at fast and at fast, -40 C, and the walk runs to done; it writes doc/program.rst with the worst stressed device of each run, failures too, and exits non-zero when a run failed |
| `make sequencer-spice` | the synthesised sequencer on the kit's transistors through the first rows of a read and the start of a program sequence (about 16 minutes of one core), outside pytest |
| `make gates` | reads 0xA5C3 and its complement at slow, 0.9 V, -40 C through the sequencer's netlist on the kit's transistor cells, and writes the record doc/gates.rst; `FLOW_NETLIST` names the netlist, by default the flow's build/flow/otter_fuse_seq.final.v |

The sign-off is `signoff`, a tool the project needs beside the EDA tools and the PDK. It runs
the benches at the corners of the limits file and holds each figure to its row. Only its last
line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Run time

The whole of `.ci/run` on a fresh clone of commit 51b9239, with an empty HOME, CI=true and a
read-only copy of the shared folder beside it, took 22 min 8 s of wall time on 8 cores and 156.0
CPU minutes, as the run's own last lines print them, with all three configurations. The landed
commit b596600, run the same way on the same machine just before this work, took 27 min 2 s
and 163.5 CPU minutes, so this commit takes 0.95 times its CPU time, within the 1.1 times that
CI allows, and its wall time is under the 30 minutes that CI aims at. The same code took
15 min 35 s and 99.5 CPU minutes on the machine where it landed and 12 min 41 s and 81.8 CPU
minutes on another, so machines of this kind differ by two times and more, and only the ratio
of two runs on one machine counts. Each bench's runs are timed from the command file to the end of the
post's log, and summed; they ran eight at a time.

| bench | configuration | runs in CI | time each | sum | b596600, same machine |
|---|---|---|---|---|---|
| mc | otter_fuse | 800 samples | 3.0 s median, 5.0 s at most | 2429 s | 2930 s |
| program | otter_fuse | 42 | 25.6 s median, 35.0 s at most | 1105 s | 1219 s |
| access | otter_fuse | 31, plus 3 for two faults | 32.7 s median, 37.7 s at most | 1009 s | 1215 s |
| array_read | otter_fuse_array | 5 corners | 180 s median, 196 s at most | 908 s | 1994 s |
| array_program | otter_fuse_array | 3 | 239 s median, 244 s at most | 716 s | |
| read | otter_fuse | 5 corners | 94.6 s median | 488 s | 586 s |
| program_mc | otter_fuse | 400 samples | 0.9 s median | 346 s | 400 s |
| array_mc | otter_fuse_array | 50 samples | 6.2 s median, 8.9 s at most | 314 s | |
| array_vprog_first | otter_fuse_array | 5 corners | 49 s median | 246 s | |
| supply | otter_fuse | 1 | 243 s | 243 s | 305 s |
| flow | otter_fuse | 1 | 240 s of wall time | 240 s | 272 s |
| model | otter_fuse | 5 corners | 47 s median | 239 s | 281 s |
| array_access | otter_fuse_array | 11, plus 5 for its fault | 21.0 s median, 21.9 s at most | 224 s | 271 s |
| array_program_reset | otter_fuse_array | 2 | 70.5 s | 141 s | |
| vprog_first | otter_fuse | 5 corners | 22.4 s median | 115 s | 134 s |
| core | sense_core | 5 | 11.4 s median | 57 s | 60 s |
| program_reset | otter_fuse | 2 | 22.6 s median | 45 s | 48 s |
| model_dc | otter_fuse | 5 corners, plus 5 for the reference fault | 2.0 s median | 9 s | 10 s |
| reset, logic | otter_fuse | 1 each, plus 2 for the faults | under 1 s | | |
| faults in all | all three | 5, 1 and 1 | | 60 s, 4 s and 25 s of wall time | 77 s, 5 s and 30 s |

The benches that did not change took 3 to 20% less time in this run than in b596600's. An
earlier fresh-clone run of this work on the same machine, without array_mc, took 25 min 16 s
and 168.4 CPU minutes (1.03 times b596600's), and a run of commit c14132d, which adds only
these documents and pending text to 51b9239, took 25 min 25 s and 174.5 CPU minutes (1.07
times), so the machine's own spread between runs is about 12% and the margin to 1.1 times is
thin.

What paid for the array's program benches:
- array_read reads one walk a corner, row 0 with 0xA5C3 and row 1 with its complement, so every
  column still reads both fuse limits: 188 s a run in place of 401 s.
- The reduced array of the benches holds the outputs of columns 0 to 14, which none of its
  benches programs, as one device each; on 300 ns of array_read that took 17% off the run.
- array_program_mc's deck holds only the far column's output, about 1.1 s a sample in place of
  3.6 s, and array_mc's idle columns are their select switches alone, about 7 s a sample in
  place of 20 s.

What does not fit, and is a recorded make target written down in signoff/pending:
- array_program_mc, 400 samples, about 7 CPU minutes (make array-program-mc).
- array_supply, one run of about 24 CPU minutes with the sequencer's 5716 MOSFETs of logic
  (make array-supply, and make supply-breakdown for the split by block).
- The full-length array program, about 50 CPU minutes a run (make array-program), and the
  200-sample array_mc runs at -40 C and 105 C (make array-mc).

What the array's benches leave out to fit:
- array_read walks two rows of every column (WALK_ROWS = 2) with rows 2 to 15 in one driver and
  one bit device of m = 14 a column; a test holds the rest of its netlist equal to the array's.
  The whole 274-cycle walk on transistors is run only by make array-program, after its pulse.
- array_access drives its controls from sources on the sequencer's timing, not from the
  co-simulated sequencer, and reads two columns of two rows; the other fourteen columns are
  their off selects and their bit devices on the two rows.
- The program, reset and supply-order benches run on the reduced array of array_read.

### Earlier runs

On the slower machine of the last landing, the fresh-clone run of commit 0a13476 took 28 min
40 s and 197.1 CPU minutes, with a margin of 1.5% on the CPU time, and its speed moved by
more than that during that work: an mc sample that took 4.5 s alone on it after the run of
commit 0ba0da5 took 6.2 to 6.9 s alone an hour later, and benches that did not change took 4 to 18% longer from one
run to the next. The fresh-clone runs on the way took 29 min 3 s and 212.4 CPU minutes
(commit 0ba0da5) and 29 min 28 s and 206.8 CPU minutes (commit 8171deb, before program_mc
left out the rest of the sense core). What changed the run time since commit 33c41bf
(42 min 0 s, 261.0 CPU minutes):
- The sequencer's co-simulation view leaves out the kit cells on the IP's own pins (clk,
  rst_n, prog, addr, q and done), which load only the bench's sources or nothing and whose
  edges no figure reads. A program run at tt took 45.8 s in place of 58.9 s; in an access run
  at slow, 10 uA, the access time moved by 0.03 ns, the gate's rise by 0.11 ns and the read
  history by 1.4 mV.
- The mc bench holds the header's read state: of its 56 devices, the output array held off,
  the fuse line's hold switch and its gate, 15 in all. Two samples with the draws aligned gave
  the same bits and offsets within 0.001%. It takes trapezoidal steps damped to xmu 0.45 and
  sends its operating points straight to gmin stepping (see doc/failures.rst for the steps
  that stopped). Under 0.85 V, where its only row reads the 1 kohm and 300 ohm reads, it stops
  after them and sweeps no fuse: 3.2 s in place of 4.5 s for a sample on an idle core. Every
  sample prints the 300 ohm read's sense signal beside its counts.
- The program bench holds rows 4 to 15, which it never raises, in one row driver of m = 12
  (benches/program_rows.spice), and its post refuses a run in which row 4 rises: a run takes
  about three quarters of the time (see Results for what it moved).
- program_mc takes, of the sense core, only the clamp bias, whose diode shares ibias with the
  header's reference, and the column switch on bf, from their cells, in place of the whole
  extracted core: its operating point does not see the extraction, which holds only
  capacitance, and without mismatch the current and the header's voltage came out the same to
  six digits at both ends of its rows. A sample takes 1.0 s in place of 2.3 s.
- The model's trip row reads a bench of its own, model_dc, the DC block run alone. The
  reference fault reruns that row at every corner, and the faults run side by side on a share
  of the cores each, so the fault took the model's five whole runs one after another (263 s in
  a run of the faults alone); now the faults take 87 s.
- Tried and not kept, each with its figures in doc/failures.rst: damped steps in the access
  bench, 1 ns clock edges and 2 ns steps in the program bench, 1 ns steps in the access bench,
  a looser charge tolerance, and the supply bench split by block.

Before that, from the run of commit f83c568 (52 min 21 s, 313 CPU minutes) to that of 33c41bf:
- Mi, Mir and Mbr are drawn in 20 um fingers, so the extracted core holds 50 of their MOSFETs
  in place of 100, in every deck that holds the core.
- The decks with the co-simulated sequencer keep trtol at 7 (`set xtrtol=7`), where ngspice
  cuts it to 1 for the bridges. An access run at slow and at fast kept every figure within 2%
  (the nA well current within 5%) of a run at trtol 1, in 56% of its time.
- The mc bench takes vwl, mode and rd from VDD-domain sources in place of wl_supply and holds
  only the wordlines it reads. Its rows keep their drivers, because with sources in their
  place it read every bit at 0.8 V in 4 samples where the drivers do not.
- The model's block runs take 0.1 ns steps (every decision parameter within 2% of 0.05 ns
  steps at slow) and 5 ohm steps in the DC sweep (the trip within 0.01 ohm of 1 ohm steps), and
  drive their rows from sources.
- pytest runs on every core (pytest-xdist).
- The access bench no longer runs slow with vprog at 3.0 V beside the plain slow run, which has
  the same conditions. At fast the plain run and fast at 105 C are still both run, because two
  locked rows name them.
