# otter-fuse

otter-fuse is the eFuse macro of an SoC's boot configuration and key store, on IHP SG13G2. It
reads its fuses at power-up into a shadow register, and programs one fuse at a time from a
second supply, vprog, on sg13_hv devices. It comes as two IPs from the same cells:

| IP | fuses | configuration | read at power-up |
|---|---|---|---|
| otter_fuse | 16, one column | signoff/otter_fuse.toml | 19 cycles, 380 ns at 50 MHz |
| otter_fuse_array | 256, 16 by 16 | signoff/otter_fuse_array.toml | 275 cycles, 5.5 us at 50 MHz |

Both read with zero misreads from 1.32 V down to 0.9 V, from -40 C to 105 C, over process
corners and mismatch, with an unprogrammed fuse at up to 300 ohm and a programmed one at 1 kohm
or more, and program at 8 to 16 mA. The datasheet is doc/datasheet.rst, and doc/design.md
gives the design block by block.

## otter_fuse

The sense is current-mode. A source-follower clamp holds the selected fuse near 38 mV at the
trip, a PMOS mirror copies the current of a 550 ohm reference leg onto the column's clamp drain
X, and a StrongARM compares X with the mirror's gate VG at the strobe. The mirror PMOS have gate
and n-well tied, so their source-well junction is forward-biased by VSG, which lowers |VT| by
about 75 mV and keeps them in moderate inversion at 0.9 V and slow, -40 C. The sense core is
drawn and extracted (doc/plots/layout.png). The five column cells are drawn and signed off
alone (Drawn column cells, below), but both IPs still simulate their schematics. The row
drivers, the wordline supply and the header reference are schematics with estimated wire
loads.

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

In program the wordline supply vwl switches from VDD to vprog, the addressed row rises, and the
header drives about 1080 times ibias into the fuse line for 250 cycles (5 us at 50 MHz), after
which the walk reads every row.

## otter_fuse_array

Sixteen columns of sixteen fuses share the sense core of otter_fuse. Each column's fuse line
reaches the core's bitline through its own column select, which breaks before it makes, and a
seventeenth select, park, holds the bitline on a dummy load between columns. Each of the sixteen
row drivers drives its row's bit devices in every column, and the walk reads row by row: one
row cycle and then sixteen column cycles a row. The array shares the program header's reference
of otter_fuse, and each column has its own program output, in one bank beside the mirror's
diode. q[16c + k] holds the fuse of row k and column c, so q[addr] is the fuse that addr
programs.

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

## Drawn column cells

The five cells that carry each fuse's read and program current, and stand sixteen times in the
array, are each drawn by one script under layout/ that places the kit's PCells and draws its
own wires with gdstk, no router. A cell that holds another places the other's GDS. Each is
extracted by signoff, its parallel fingers merged as the core's are, and signed off alone in its
own configuration (signoff/NAME.toml) on its locked row at the five corners. CI runs those of the
bit column, the column switch and the column select. Those of the header output and the column
program cell pass as well and run in make program-cells (doc/program_cells.rst), because with
them in CI a pair of runs came to 1.184 times b596600's CPU time (doc/run_time.md).

The array reads every drawn cell: its configuration lists the bit column, the column switch, the
column select and the column program cell (with the header output inside it), and its reduced
bench views are written by otter_fuse/views.py from the merged extractions into build/views/.
A view keeps its live rows and columns as extracted and merges the idle ones, their capacitance
summed, and its tests refuse a view whose devices differ from the netlist. The fuses hang from
the landings of the bit column's drawn resistance. The 16-fuse IP reads the drawn switch, but
keeps the schematic column with its estimated loads (cells/schematic/fuse_column.spice) and the
schematic header output. Their drawings put about 2 pF more on bf than those estimates (the bit
devices' drains, 69 fF each after the strips were tapered, and the header output's drain bus,
0.86 pF), and the 16-fuse read history then came to 30.5 mV against its 20 mV limit. With the
drawn cells the 300 ohm read after an open fuse misreads at slow, 0.9 V, -40 C, 45% duty, on
nominal devices at ibias 8 uA or with vprog grounded, and in mismatch samples at 10 uA, in runs
made with the strobe gated from the clock that were not repeated with the strobe launched by
flops (Open items).

The datasheet (make datasheet, about 190 CPU minutes) was not rerun on the drawn cells, so its
array figures are still those of the schematic cells; the array's CI figures below are the
drawn cells'.

![column cells](doc/plots/column_cells.png)

| cell | drawing | size | merged netlist |
|---|---|---|---|
| bit_column | sixteen 200u/0.45u hv bit devices at a 20 um row pitch, each turned so that its 20 fingers run across the column; each strip strapped on Metal1 to Metal3, at their widest over the half next to its exit and 0.30 um over the other half; bf and the vss return on either side, 10 um each of Metal1 to Metal3 | 40 x 320 um | 320 fingers into the schematic's 16 devices, in its order and names |
| column_switch | one 400u/0.45u hv NMOS of 20 fingers; the strips, which carry the read current alone, on 0.30 um of Metal1 with Metal2 under their own bar only; bl and bf on two Metal3 bars over it | 20.2 x 23.1 um | 20 fingers into 1 |
| column_select | the switch as a subcell under its lv driver; the 0.5u/0.5u delay pair side by side; the driver's NWell 12.3 um from the hv diffusion | 20.2 x 44.0 um | 36 into the schematic's 13 |
| header_output | nine 400u/0.6u hv PMOS in one row of 362 fingers, one dummy on source at each end, in one well; sources up via columns to a TopMetal1 plate fed at its middle, drains on an 8 um bus on Metal2 to Metal4 | 358.1 x 21.5 um | 362 fingers into the nine devices by their place in the row, from a map that the layout script writes, and the dummies |
| column_program | the header output as a subcell, with the gate switch, the level shift's two rppd as 95 um strips over the row, the fuse-line hold and pcol beside the end of the gate strap | 405.1 x 40.5 um | 372 into 19 |

The select's and the program cell's schematics have no estimated wire loads, since the
extractions hold them. The bit devices' drains face their sources across the least spacing
over every finger, 118 fF of wiring each to vss when every strip was at its widest, and 69 fF
with the far halves narrow; the switch's 150 fF from bl to bf fell to 32 fF with its narrow
straps. Each cell's series resistance in the 16 mA path is worked out from the
drawn widths, lengths and cuts at wcs (Metal1 0.135 and Metal2 to Metal5 0.103 ohm a square,
20 ohm a cut), since the extraction gives capacitance only. The cells' own benches read it as
resistors, the bit column's as a ladder that its layout script writes beside the GDS, and the
array's fuses hang from that ladder's landings.

| path | drawn | resistance at wcs |
|---|---|---|
| bit column, bf to row k's drain | 3-layer line, strips, 210 cuts a level at the drain spine | 0.33 ohm at row 0, plus 0.075 ohm a row |
| bit column, row k's source to vss | the same on the return | 0.39 ohm at row 0, plus 0.075 ohm a row (row 15: 2.95 ohm from bf to vss, 47 mV at 16 mA) |
| column switch, fuse line along the bf bar | Metal3, 9.41 um wide | 0.21 ohm end to end |
| column switch, bl and bf to the device in a read | bars, 253 and 230 Via2, strips, contacts | 0.23 and 0.25 ohm |
| header output, source plate to every finger | via columns to Metal3 to Metal5 and TopMetal1 | 0.049 ohm (0.79 mV at 16 mA, 0.97 mV at the farthest finger, budget 1 mV) |
| header output, drain bus | 8 um of Metal2, Metal3 and Metal4 | 0.157 ohm |

Current density is held to the kit's DC figures (1 mA/um of Metal1, 2 mA/um of Metal2 to Metal5,
0.4 mA a via cut) at 16 mA. No drawn width in the 16 mA path is under them:

| place | current | drawn | density |
|---|---|---|---|
| bit device, inner drain or source strip | 1.6 mA (two fingers) at its exit | Metal1 0.61 um, Metal2 and Metal3 0.59 um, over the half next to the exit | 0.74 mA/um on Metal1, 0.97 mA/um on Metal2 and Metal3 |
| bit device strip, the half away from its exit | 0.8 mA at most | 0.30 um on Metal1, Metal2 and Metal3 | 0.74 mA/um on Metal1, 0.97 mA/um on Metal2 and Metal3 |
| bit device, source exit over the gate bar | 1.6 mA | Metal2 and Metal3, 0.59 um | 1.36 mA/um |
| bit column, bf and vss lines | 16 mA | 10 um each of Metal1, Metal2 and Metal3 | 0.58 mA/um on Metal2 and Metal3 (1.6 mA/um on Metal2 alone) |
| bit column, cuts at each change of layer | 16 mA | 210 a level at a drain spine, 819 a level along each row of the lines | 0.076 mA a cut at most |
| column switch, the fuse line along its bf bar | 16 mA | Metal3, 9.41 um | 1.70 mA/um |
| header output, source plate and drain bus | 16 mA | at least 8 um on each layer, thousands of cuts | under 2 mA/um |

## Results

Every figure is on the sense core as drawn and extracted, with its parallel fingers merged,
and with every other cell as a schematic. This commit's figures come from the `.ci/run` of
commit 19c7bd5 on a fresh clone (`signoff run` on each configuration) at 06:08 on cores 4 to 7
(Run time), unless a row names a make target. It ended with rc 0, SIGNOFF PASS on
otter_fuse_array, sense_core and the cell configurations and SIGNOFF OPEN on otter_fuse, whose
only open item is the own row margin_300 (signoff/pending). Every row that CI held before is
met. Against the run of 454b078 beside it, on the core before its substrate tie between the
replicas and its n+ ring's place above the vdd rail, the worst sample of reads_after_open came
to -51.4 mV against -48.9 mV, array_model_agreement to 2.35% against 2.34%, and no other
figure moved by more than 1%.
The mismatch rows use fixed-seed samples, and ibias is 10 uA unless a row says otherwise.

### otter_fuse

| row | limit | this commit | worst at |
|---|---|---|---|
| pattern read, typical (read_typical) | 0 misreads | 0 | tt |
| pattern read, every corner (read_pattern) | 0 misreads | 0 at each corner | every corner |
| access time, wl[k]'s edge to valid dout (access_time); the sequencer's clock-to-row delay, 2.05 ns at slow on its transistor cells (make gates), is not included | at most 20 ns | 13.55 ns | slow, 0.9 V, -40 C |
| misreads over mismatch, strobe 9 ns after each row edge (mismatch_reads) | 0 | 0 in 400 samples | slow, -40 C and 105 C |
| misreads of 300 ohm after an open fuse over mismatch, ibias 8 uA, vprog grounded, the strobe at the sequencer's own skew (own row reads_after_open) | 0 | 0 in 200 samples; VG - X just before the strobe -22.9 mV in the mean, 9.0 mV sigma, -51.4 mV at the worst sample; on nominal devices +34.1 mV at 105 C | slow, -40 C |
| offset sigma, share of Iref (offset_sigma) | at most 6% | 2.92% (-40 C), 2.33% (105 C); 3.20 to 3.52% and 2.50 to 2.76% on three unused seeds (make mc-seeds) | slow |
| 300 ohm read's margin, VG - X just before the strobe, mean less three sigma (own row margin_300) | at least 30 mV | -28.0 mV, missed (signoff/pending): mean 0.6 mV, sigma 9.5 mV; 36.4 mV at 105 C; -32.3 to -29.2 mV and 33.8 to 36.7 mV on three unused seeds; 11.2 mV and 51.8 mV with the strobe at 50% duty, as the bench ran before | slow, -40 C |
| 800 ohm read's margin after the 300 ohm read, X - VG, mean less three sigma (own row margin_800) | at least 30 mV | 38.2 mV; 81.6 mV at -40 C; 32.8 to 34.1 mV and 74.8 to 76.1 mV on three unused seeds; 30.8 mV and 59.7 mV at 50% duty | slow, 105 C |
| selected-fuse voltage (fuse_voltage) | at most 0.1 V | 0.0759 V | fast, 1.32 V, 105 C |
| forward junction current (junction_current) | at most 2 uA | 0.056 uA | fast, 1.32 V, 105 C |
| supply current at 50 MHz, all fuses at 300 ohm, the sequencer's window view (supply_current) | at most 560 uA | 441.7 uA (444.5 uA on the sequencer's whole view, make supply-whole) | tt, 1.2 V, 27 C |
| mirror VSG (own row mirror_vsg) | at most 0.47 V | 0.425 V | slow, 0.9 V, -40 C |
| junction current when hot (own row junction_slow_hot) | at most 2 uA | 0.150 uA | slow, 0.9 V, 105 C |
| selected-fuse voltage over ibias (own row fuse_voltage_bias) | at most 0.1 V | 0.0866 V | slow, 105 C, 12 uA |
| access bench misreads (own row access_misreads) | 0 | 0 | every corner, -40 C and 105 C, 8 and 12 uA |
| read history, 800 ohm after 300 ohm and after open (own row read_history) | at most 20 mV | 14.5 mV (15.3 mV at the same condition held to steps of 10 ps, before this commit) | slow, -40 C, 8 uA |
| 0.8 V misreads (stretch low_supply_reads) | 0 | 1 bit (the 300 ohm read) in each of the 200 samples at -40 C and in 140 of the 200 at 105 C, strobe 9 ns after the edge (missed; none at 105 C at 50% duty) | slow |
| 800 ohm programmed limit (stretch programmed_800) | 0 | 0 in 400 samples, strobe 9 ns after the edge | slow |
| core reads on a bench column (core_reads) | 0 misreads | 0 at each corner | every corner |
| DRC (kit's KLayout deck), LVS | 0 errors, match | 0 errors, match | sense_core |
| model against transistors, access time (model_agreement) | at most 15% | 2.30% | slow |
| model against transistors, decision time (own row model_decision) | at most 15% | 3.08% | fast |
| model's trip resistance (own row model_trip) | 408 to 735 ohm | 503 to 604 ohm | fast to slow |
| model's misreads on the access reads (own row model_misreads) | 0 | 0 | every corner |
| sequencer's bench around the model (logic_bench) | 0 failures | 0 | RTL |
| unknown outputs after reset (logic_reset) | 0 | 0 | RTL |
| sequencer through the stock flow: route violations, DRC of its GDS (flow_violations, flow_drc) | 0 | 0, 0 | |
| setup and hold slack with 5% derate, the ports' loads from the cells (flow_setup_slow, _hold_slow, _setup_fast, _hold_fast) | at least 0 ns | 2.256 ns, 0.394 ns; 3.135 ns, 0.136 ns | slow; fast |
| reads with vprog grounded and at 3.6 V (own row access_misreads_vprog), at 3.0 V (access_misreads_slow) | 0 | 0 | slow |
| access time from wl[k]'s edge with vprog grounded and at 3.6 V (own row access_time_vprog) | at most 20 ns | 13.55 ns | slow |
| row gap, vprog at the corner's value (own row row_gap) | at least 0 ns | 0.52 ns | fast, -40 C, 12 uA |
| row gap, vprog grounded (own row row_gap_grounded) | at least 0 ns | 0.59 ns | fast |
| row gap, vprog 3.6 V (own row row_gap_vprog_high) | at least 0 ns | 3.47 ns | slow |
| program current after the header settles (own row program_current) | 8 to 16 mA | 8.55 to 14.73 mA | slow, 105 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| program current over mismatch (own rows program_mc_low, program_mc_high) | 8 to 16 mA on every sample | 8.54 to 8.81 mA; 14.19 to 15.00 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| most loaded unselected fuse during the pulse (own row unselected_current) | at most 10 uA | 0.084 uA | fast, 105 C |
| overstress, lv, program run (own row program_overstress_lv) | at most 1.45 V | 1.359 V | fast, 105 C: the header's xnc, n2 to vss |
| overstress, hv, program run (own row program_overstress_hv) | at most 3.96 V | 3.732 V | fast, -40 C: the wordline supply's xvs, vprog_on to vprog |
| misreads of the programmed row and its neighbours (own row program_misreads) | 0 | 0 | every run |
| vwl back before the walk, program with vprog 3.6 V (own row program_vwl_margin) | at least 0 ns | 73.4 ns | slow |
| current into VDD entering program (own rows program_entry_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0.081 mA, 0.0094 pC | fast, -40 C, 8 uA, 300 ohm |
| reset in the pulse: current into VDD (own rows reset_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | fast and sf, vprog 3.6 V |
| reset in the pulse: overstress (own rows reset_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.347 V, 3.725 V | fast |
| reset in the pulse: vwl back before the walk (own row reset_vwl_margin) | at least 0 ns | 88.1 ns | sf |
| largest fuse current, vprog before VDD (own row vprog_first_fuses) | at most 10 uA | 2.31 uA | tt |
| overstress, vprog before VDD (own rows vprog_first_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.320 V, 3.602 V | fast; slow |

The planted faults are each caught: the mirror's well on vdd reads mirror_vsg 0.505 V, the
reference rppd at half length puts the model's trip at 260 to 314 ohm, wl_supply's VDD switch
with its well on vprog misreads 3 bits at slow with vprog at 3.6 V, the header enabled with ren
fails 6010 checks of the logic bench and the short row walk 123, and the mirror's well tap on
vdd fails LVS of the drawn core.

- Every bench that strobes the sense core holds the decision step of benches/decision_step.spice:
  the cubes of the StrongARM's output split and of the latch's q - qb, copied onto 10 pF, whose
  charge the step control sees where the core's own nodes of a few fF are below the kit's charge
  tolerance. It keeps the step short while a decision moves, and the mc bench also holds its
  steps to 0.6 ns. Without them a step offered across a slow decision failed Newton in a few
  mismatch samples of seeds that CI does not run (doc/failures.rst). make mc-seeds runs mc and
  array_mc on three such seeds (doc/mc_seeds.rst).
- Every bench that co-simulates the sequencer clocks it from digital events (benches/clock.spice)
  on the edges where the analog pulse that they held before crossed half of VDD: each edge is a
  stop of the analog solver, and Icarus takes it 1 ps later. The pulse reached the sequencer
  through the adc bridge 10 to 50 ps late, by another amount at each edge, which the read history
  compares between two reads: in the access run at slow, -40 C, 10 uA it read 11.50 mV with the
  pulse, 12.81 mV with the digital clock and 13.36 mV with either clock held to steps of 10 ps
  (doc/failures.rst, Bench clock). At the row's worst, 8 uA, the steps of 10 ps give 15.3 mV
  against the 14.6 mV of CI's steps, inside the 20 mV limit.
- The program posts take the settled current from the time at which it crosses into 2% of its
  final value, interpolated between the run's points, and its least and most over that span as
  straight lines between them, so a current that rises into the band reads 2% under its final
  value however the points fall (array_program_current_low, 8.49 mA).
- The mc bench strobes 9 ns after each row edge, the clock high time of a 45% duty that the
  ports allow, and array_mc 9 ns after each select edge. There the 16-fuse read is strobed while
  X still recovers from the row change. In the gap between rows no fuse conducts, bl rises by
  about 20 mV and X to 222 mV over VG, and the rising gate's charge adds a quarter of bf's bump
  (make read-lift, doc/read_lift.rst). At slow, -40 C the 300 ohm read's margin is then 0.3 mV
  in the mean, and margin_300 is missed. Every read still comes out right, because the
  StrongARM goes on integrating after the strobe: the nominal read flips only at 436 ohm, where
  its margin is -46 mV (make read-flip, doc/read_flip.rst). The same lift carries the 800 ohm
  read after it, whose settled margin is 41.5 mV in the mean with 9.3 mV sigma, so no strobe
  time from 8 to 17 ns after the edge meets both margin rows. Three attempts (an ideal
  equalizer of X to VG, a faster row, both) moved margin from one read to the other
  (doc/failures.rst, Settled read). In a study, a core with the clamp pair and the mirror at
  four times the area, and an ideal equalizer timed by the rows, met all four margins by 2.8 mV
  or more over 30 samples; that core and a replica-timed equalizer are not built.
- The strobe is launched by flops as the rows are (rtl/otter_fuse_strobe.sv): a falling-edge
  flop toggles in each cycle that sense enables, a rising-edge flop follows it, and sae is their
  XOR. On the kit's transistor cells of the routed sequencer at slow, 0.9 V, -40 C the rows come
  2.05 ns after their clock edge, and the strobe 0.09 to 0.28 ns later after its row than the
  clock's high time (make gates, doc/gates.rst). The mc bench's own rows keep the ideal clock's
  phases, and reads_after_open moves its strobes by the least of that skew
  (benches/sequencer_skew.spice, which make gates writes). There the 300 ohm read after an
  open fuse, at 8 uA with vprog grounded, reads right in each of 200 samples, although X is still
  above VG just before the strobe in most of them. The strobe gated from the falling edge that
  this replaced came 0.22 ns early there, and 1 of the 200 misread (doc/failures.rst, Strobe
  early against its row at slow).
- The 0.8 V stretch row is missed and stands in signoff/pending: the slower hv row at 0.8 V
  leaves X still 152 to 208 mV above VG just before the 300 ohm read's strobe at -40 C, and 37
  to 82 mV above it at 105 C. It gates nothing.
- The trip sits near 600 ohm at slow rather than 550 ohm, because the reference rppd is at its
  wcs corner while the bench fuses are ideal resistors.
- The design target for overstress is 95% of each limit (1.38 V lv, 3.76 V hv). The
  full-length program (`make program`, doc/program.rst) reached 1.347 V lv and 3.732 V hv.
- Split by block at tt (doc/supply_breakdown.rst), the sense core draws 229.8 uA, the sequencer
  85.5 uA, wl_supply 84.2 uA, the row drivers 30.0 uA and the bias source 10.8 uA.
- The supply row reads the window view of the sequencer (build/synth/otter_fuse_seq_supply.spice),
  as the array's does: the 45 cells that the four reads switch on the kit's transistors, the 49
  that they clock without moving their outputs as 8 copies, and the 154 static ones as 17.3 nA of
  Liberty leakage. With every cell on transistors (make supply-whole) the bench read 444.5 uA at
  tt against the window view's 441.7 uA, 0.6% more, in one run of each with signoff sim on this
  commit's code, and it took 212 s of CPU against 64 s (medians of three paired runs).

### otter_fuse_array

The array's CI benches run reduced decks on the drawn column cells. array_read and the program
benches hold rows 2 to 15, which their two-row walks never raise, as one driver and one merged
bit device a column, and array_access reads two columns of two rows on the sequencer's timing
from sources. The views of the idle rows and columns are written from the merged extractions.
doc/array_reduced.rst compares the reduced array with the whole one on the same walk at slow,
and make array-walk reads the whole array's whole walk.

| row | limit | this commit | worst at |
|---|---|---|---|
| pattern read, typical (array_read_typical) | 0 misreads | 0 | tt |
| pattern read, every corner (array_read_pattern) | 0 misreads | 0 at each corner | every corner |
| access time, select edge to valid data, every read timed (own row array_access_time) | at most 20 ns (design target 16 ns) | 13.50 ns, the first read of row 0 | slow, 0.9 V, -40 C |
| selected-fuse voltage with the select's kick (own rows array_fuse_voltage_hot, _cold) | at most 0.1 V | 0.0736 V; 0.0673 V | fast, 105 C; fast, -40 C |
| column gap, vprog at the corner's value and grounded (own rows array_column_gap, _grounded) | at least 0 ns | 0.372 ns; 0.372 ns | fast |
| row gap, sixteen gates a row (own rows array_row_gap, _grounded) | at least 0 ns | 0.695 ns; 0.695 ns | fast |
| vwl from VDD at each row's first strobe (own rows array_vwl_strobe, _grounded) | at most 5% | 0.079%; 0.079% | slow |
| access bench misreads (own rows array_access_misreads, _grounded) | 0 | 0 | every corner |
| misreads over 50 mismatch samples, strobe 9 ns after each select edge (own row array_mismatch_reads) | 0 | 0, least sense signal 36.5 mV, margins less three sigma 28.2 mV on the 300 ohm reads and 53.5 mV on the 1 kohm and open ones, offset sigma 2.77%; on the schematic cells before, 44.8 mV, 36.3 mV, 61.6 mV and 2.79%, and 2.85 to 3.33% (-40 C) and 2.23 to 2.62% (105 C) on three unused seeds (make mc-seeds) | slow, -40 C |
| program current after the header settles, far column (own rows array_program_current_low, _high) | 8 to 16 mA | 8.49 mA; 14.59 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| largest program current over the pulse (own row array_program_peak) | at most 16 mA | 14.59 mA | fast, -40 C, 12 uA, 100 ohm |
| pulse start to the current settled within 2% (own row array_program_settle) | at most 250 ns | 95.7 ns | slow, -40 C, 8 uA, 300 ohm |
| most loaded fuse of another column during the pulse (own row array_program_other_columns) | at most 10 uA | 5.84 uA | fast, -40 C, 12 uA, 100 ohm |
| most loaded other fuse of the programmed column (own row array_program_unselected) | at most 10 uA | 0.119 uA | fast, -40 C, 12 uA, 100 ohm |
| overstress in the program run (own rows array_program_overstress_lv, _hv, _lv_sf, _hv_sf) | at most 1.45 V, 3.96 V | 1.382 V, 3.732 V; 1.054 V, 3.688 V | fast, -40 C; sf, vprog 3.6 V |
| every lv device of every column select in the program run (own row array_select_stress) | at most 1.45 V (design target 1.38 V) | 1.399 V | fast, -40 C, 12 uA, 100 ohm |
| the same, at slow with VDD at 1.32 V (own rows array_select_stress_slow, array_program_overstress_lv_slow) | at most 1.45 V (design target 1.38 V) | 1.407 V on the selects; 1.372 V on the lv devices that see vprog | slow, 1.32 V, -40 C, 12 uA, 100 ohm |
| misreads of the two-row walk after the pulse (own rows array_program_misreads_low, _high, _sf) | 0 | 0 | every run |
| vwl back before the walk's first row (own rows array_program_vwl_margin, _low) | at least 0 ns (design target 30 ns) | 32.2 ns (62.0 ns at sf); 51.4 ns | slow, vprog 3.6 V; slow, 8 uA, 300 ohm |
| current into VDD entering program (own rows array_program_entry_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | fast, -40 C |
| program current over 200 mismatch samples at each end, far column (own rows array_program_mc_low, _high) | 8 to 16 mA on every sample | 8.48 to 8.74 mA; 14.13 to 14.98 mA, on the drawn column program cell (8.50 to 8.77 mA and 14.14 to 14.96 mA on the schematic header) | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| reset in the pulse: current into VDD (own rows array_reset_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | fast and sf, vprog 3.6 V |
| reset in the pulse: overstress (own rows array_reset_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.373 V, 3.725 V | fast, vprog 3.6 V |
| reset in the pulse: vwl back before the walk (own row array_reset_vwl_margin) | at least 0 ns | 69.1 ns | sf, vprog 3.6 V |
| largest fuse current and output voltage, vprog before VDD (own rows array_vprog_first_fuses, _outputs) | at most 10 uA, 0.3 V | 2.99 uA; 0.044 V | tt; slow |
| overstress, vprog before VDD (own rows array_vprog_first_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.320 V, 3.602 V | fast; slow |
| supply current at 50 MHz, all fuses at 300 ohm (own row array_supply_current) | at most 560 uA (design target 450 uA) | 528.4 uA, the lean bench; 523.4 uA with the strobe gated from the clock | tt, 1.2 V, 27 C |
| array's model against transistors, access time (array_model_agreement) | at most 15% | 2.35% | slow |
| model's walk of all 256 bits after one program (array_model misreads) | 0 | 0 | every corner |
| array sequencer's bench around the model (array_logic_bench) | 0 failures | 0 | RTL |
| unknown outputs after reset (array_logic_reset) | 0 | 0 | RTL |
| route violations of the array sequencer in the stock flow (array_flow_violations) | 0 | 0 | |
| setup and hold slack with 5% derate (array_flow_setup_slow, _hold_slow, _setup_fast, _hold_fast) | at least 0 ns | 2.570 ns, 0.370 ns; 3.274 ns, 0.120 ns | slow; fast |

The drawn cells moved these figures of the array, against the schematic's at 7cc73b2 and at
57c824d, the commit before this work (every figure from a CI run, the last from the fresh-clone run of 88b05ab in doc/run_time.md; the
strobes moved to 9 ns after each select edge between the two schematic runs). The reasons given
were traced by hand runs that took one drawn cell out at a time:

| figure | schematic, 7cc73b2 | schematic, 57c824d | drawn cells, this commit | reason |
|---|---|---|---|---|
| array_access_time | 13.41 ns | 13.53 ns | 13.50 ns | |
| array_fuse_voltage_hot, _cold | 0.0835 V, 0.0791 V | 0.0835 V, 0.0791 V | 0.0736 V, 0.0673 V | not traced |
| array_column_gap | 0.291 ns | 0.291 ns | 0.372 ns | not traced |
| array_vwl_strobe | 0.076% | 0.076% | 0.079% | not traced |
| least sense signal over array_mc's 50 samples | 54.9 mV | 44.8 mV | 36.5 mV | the sixteen off switches and park hang their 32 fF each from bl to bf, and every drain its 69 fF on bf |
| array_program_settle | 117.5 ns | 115.5 ns | 95.7 ns | not traced |
| array_program_unselected | 0.069 uA | 0.071 uA | 0.119 uA | not traced |
| array_select_stress, _slow | 1.363 V, 1.384 V | 1.363 V, 1.384 V | 1.399 V, 1.407 V | the drawn select runs its delay node rm beside col, about 1 fF, so the fall of col pulls rm below vss (over the 1.38 V design target, under the 1.45 V limit) |
| array_program_mc_low, _high (200 samples) | 8.50 to 8.77 mA, 14.14 to 14.96 mA | the same | 8.48 to 8.74 mA, 14.13 to 14.98 mA | the drawn resistance and the nine drawn outputs, each with its own draw |
| array_vprog_first_fuses, _outputs | 2.11 uA, 0.068 V | 2.11 uA, 0.068 V | 2.99 uA, 0.044 V | the column outputs' drain bus holds 0.63 pF to their sources |
| array_supply_current | 521.6 uA | 521.6 uA | 523.4 uA | |
| array_model_agreement | 2.67% | 2.48% | 2.34% | the array model's strobe run takes its first 0 at 0.3 of the trip (doc/failures.rst, Array model without a sharp 0 read) |

Recorded outside CI, by the make targets named:

| figure | limit | record | worst at |
|---|---|---|---|
| the whole 274-cycle walk of the whole array on transistors, word set 0 and two sets of random words (make array-walk, doc/array_walk.rst) | 0 misreads | 0 misreads in each of the four runs, done 5505.1 ns after the release, 1491 to 1601 s of one core each, with the decision step in place of the walk's former breakpoint | tt and slow on set 0; slow on sets 1 and 2 |
| the reduced array against the whole one, the same walk (make array-compare, doc/array_reduced.rst) | | sense signal within 0.3 mV, gates' rise within 0.03 ns, 0 misreads on both | slow |
| read over 200 mismatch samples at each temperature, and 40 at fast with the column gap (make array-mc, doc/array_mc.rst) | 0 misreads, offset sigma at most 6%, column gap at least 0 ns | 0; 3.13% (-40 C), 2.46% (105 C); least sense signal 33.1 mV, strobe 9 ns after each select edge (54.1 mV at 50% duty before); least column gap 0.269 ns over the 40 samples; at 0.8 V, 0 misreads in 200 samples at each temperature, least sense signal 0.4 mV (-40 C) and 5.8 mV (105 C), with the rows' source edges of 0.9 V | slow; fast, 105 C |
| supply current at 50 MHz, the whole array and the sequencer's whole view on kit transistors (make array-supply; split by block in doc/supply_breakdown.rst) | at most 560 uA (design target 450 uA) | 524.3 uA, 0.5% over the lean bench of the CI row | tt, 1.2 V, 27 C |
| full-length program of fuse (1, 15) and the whole walk after it, whole array (make array-program, doc/array_program.rst) | the program rows' limits | 9.02 to 10.80 mA, 0 misreads, 1.383 V lv, 3.725 V hv | slow; fast |
| offset on the merged core netlist against Magic's, 200 samples of seed 777 (make offset-netlists, doc/offset_netlists.rst) | | sigma 3.294% and 3.134%, mean -4.446% and -4.409% | slow, -40 C |
| mc and array_mc on three seeds that no configuration uses, 200 samples each at -40 C and 105 C, mc at 0.9 V and 0.8 V (make mc-seeds, doc/mc_seeds.rst) | every sample to its end, 0 misreads at 0.9 V | all 3600 samples ran through; 0 misreads at 0.9 V; offset sigma 3.20 to 3.52% (mc) and 2.85 to 3.33% (array_mc) at -40 C, 2.50 to 2.76% and 2.23 to 2.62% at 105 C; at 0.8 V, strobe 9 ns after the edge, every sample misreads at -40 C and 116 to 128 of the 200 at 105 C; margins less three sigma -32.3 to -29.2 mV (mc, 300 ohm, -40 C), 32.8 to 34.1 mV (mc, 800 ohm, 105 C) and 34.9 mV or more (array_mc) | slow |

Both planted faults are caught: a column select's driver with its strong and weak devices
swapped, which makes before it breaks, gives a column gap of -0.094 ns at fast, and the shadow
index transposed against the program address fails 44 checks of the array's logic bench.

- The lv overstress of the program run at fast, -40 C is 1.382 V on wl_supply's xpn2, 0.2% over
  the 1.38 V design target and under the 1.45 V limit.
- At slow with VDD at 1.32 V, -40 C, the column selects reach 1.384 V on the en inverter NMOS
  of column 15, 0.3% over the 1.38 V design target and 66 mV under the limit. The fall of col
  kicks en above VDD through the gates of the NAND's en devices, and the 8u PMOS that holds en
  is weakest at ss. It is left as it is until the select is drawn, because a wider hold device
  moves the select's timing, which the column gap and access rows and the make-before-break
  fault read. In the same run the lv devices that see vprog reach 1.370 V, on wl_supply's xpp1.
  When hot with vprog at 3.6 V (slow, VDD 1.32 V, 105 C, 8 uA, 300 ohm), an array_program run
  outside CI, made by signoff sim beside this commit's work, gave 1.388 V from drain to gate of
  wl_supply's xpn2 (pull to vdd_on), over the design target and 62 mV under the limit; CI's row
  array_program_overstress_lv_slow keeps its run at -40 C and names that condition.
- The 5.84 uA in a fuse of another column during the pulse comes from the program current's
  drop along the vss bus, about 2.4 mV at column 13, which drives the programmed row's fuse of
  each other column through its hold.
- The column select's delay sits on a node of its own, so the fall of col no longer kicks the
  enable above VDD: its lv devices reach 1.363 V at fast, -40 C (1.79 V before). The select
  turns on a little later, which moved the access time at slow from 13.31 ns to 13.41 ns and
  the column gap at fast from 0.280 ns to 0.291 ns.
- The supply row reads the lean bench: the read bench's array, with rows 2 to 15 lumped, and a
  view of the sequencer that keeps on the kit's transistors only the 100 cells that the window
  switches, the 395 that it clocks without moving their outputs as 45 copies, and the rest as
  their leakage. make array-supply runs the whole array on the whole view (about 24 CPU
  minutes). The current is over its 450 uA design target, because the sequencer draws about
  195 uA where the estimate allows about 118 uA (doc/supply_breakdown.rst).

### Drawn column cells

Each configuration runs DRC in the kit's KLayout deck, LVS of the merged netlist against the
cell's schematic, and its one locked row at the five corners on the merged extraction. The last
two rows come from make program-cells, not from CI.

| configuration | row | limit | this commit | worst at |
|---|---|---|---|---|
| bit_column | column_reads: rows 0 and 15 read 300 ohm and 1 kohm in both orders and an open fuse through the core, the column switch and the drawn resistance | 0 misreads | 0 at each corner | every corner |
| column_switch | switch_reads: four reads through the switch, then each 10 ns of the pulse in which bl passes 0.1 V while ren is low and the header drives bf to vprog | 0 errors | 0 at each corner; bl at most 18.4 mV in the pulse (32.4 mV with the switch's first drawing) | fast |
| column_select | select_gap: two selects on one bitline, the outgoing gate under 0.3 V to the incoming one over it | at least 0 ns | 0.380 ns | fast |
| header_output (make program-cells) | header_current: the settled program current's least distance to the nearer limit of 8 to 16 mA, 8 uA into 300 ohm and 12 uA into 100 ohm in one run | at least 0% | 8.57% (8.686 mA at 8 uA, 300 ohm) | slow |
| column_program (make program-cells) | column_current: the same with pcol high | at least 0% | 8.57% | slow |
| each of the five | DRC, LVS | 0 errors, match | 0 errors, match | |

The bit column's planted fault, one row's source strips left short of the vss return
(tests/faults/bit_column_source_open.patch), fails its LVS. On Magic's own netlists, every
finger its own MOSFET, the five cells give the same rows at every corner: the bit column's
access time within 28 ps, the switch's bl peak within 3.2 mV, the select's gap within 12 ps and
the two program cells' currents to the digits printed of the merged netlists (make
cell-netlists, doc/cell_netlists.rst).

### Open items

signoff/pending, which CI prints, holds these rows:

| key | what stands open |
|---|---|
| low_supply_reads_stretch | the 16-fuse IP's stretch row at 0.8 V, slow: with the strobe 9 ns after the edge each of the 200 samples misreads the 300 ohm read at -40 C, and 140 of them at 105 C. The row's rise is set by two hv devices at VGS = VDD (1.2 uA/um for the NMOS, 0.38 uA/um for the PMOS at ss, -40 C), and three recorded attempts at the row driver's widths, its wld stage and a kick of p reached at best 8.55 ns to 95% of vwl, against the design target of about 6.5 ns, at 567 uA of supply against the 560 uA limit. A prototype with the output PMOS's well biased reached 6.98 ns and still misread, because X recovers from the row edge's kick through the bit device after the strobe (doc/failures.rst, the row driver at 0.8 V). The driver is kept as built; the row gates nothing |
| array_low_supply_reads | the array's own stretch row at 0.8 V is not in CI, whose CPU time is over its budget. make array-mc's 200 samples at 0.8 V read every bit at -40 C and 105 C (least sense signal 0.4 mV and 5.8 mV with the strobe 9 ns after each select edge, doc/array_mc.rst), but array_mc's rows come from sources shaped on the 0.9 V driver's edges, so they do not read the array row driver's slower rise at 0.8 V |
| ci_cpu_budget | CI's CPU time was 1.100 and 1.105 times that of b596600 in two pairs of this commit's runs beside it, and 1.015 times that of 454b078, the commit before it (Run time); the eight pairs of the two works before came to 1.012 to 1.184 times b596600 (doc/run_time.md), against the project's 1.1. The row reads_after_open is paid for, all but about 20 s of its 260 s, by the supply bench's window view, the short mc runs without row 2's driver and the posts' cases in the pytest process; the array's drawn cells, whose benches take 5 to 18% more CPU time a run, are paid for by no named saving yet |
| program_path_layout | the row drivers, wl_supply, the header reference, park's rppd, the 16-fuse header's hold and output and the array's row drivers are schematics with estimated wire loads, and the wires between cells are resistors from a floorplan; the 16-fuse IP reads its column as a schematic too |
| bit_column_cell | the array reads the drawn bit column, the 16-fuse IP does not: on the drawn column, header output and switch its read history came to 37.8 mV at slow, -40 C, 8 uA against 20 mV, because every drain hangs on bf through its fuse. Tapering the strips took each drain from 118 to 69 fF and the history to 30.5 mV; bleeds of about 0.7 kohm met the history at 18.9 mV but took margin_800 at 105 C to 23.4 mV over 20 samples (doc/failures.rst, Drawn column in the 16-fuse read). With the drawn cells the 300 ohm read after an open fuse misreads at slow, 0.9 V, -40 C, 45% duty, on nominal devices at ibias 8 uA or with vprog grounded, and in mismatch samples at 10 uA (runs with the strobe gated from the clock, not repeated with the strobe launched by flops). The 16-fuse IP keeps the schematic column with its estimated loads |
| header_output_cell, column_program_cell | both pass their own configurations in make program-cells, which CI does not run for want of CPU time. The array reads the drawn column program cell with the header output inside it; the 16-fuse IP keeps the schematic header, whose drawn drain bus adds 0.86 pF on bf and 3.9 mV of read history (18.5 mV on the schematic column); with the drawn cells the 300 ohm read after an open fuse misreads at slow, 0.9 V, -40 C, 45% duty, on nominal devices at ibias 8 uA or with vprog grounded, and in mismatch samples at 10 uA (runs with the strobe gated from the clock, not repeated with the strobe launched by flops) |
| otter_fuse:spec:margin_300 | the 300 ohm read's margin 9 ns after its row edge, -28.0 mV less three sigma at slow, -40 C against at least 30 mV. Three recorded attempts moved margin from it to margin_800 and back; the best met it at 34.0 mV and took margin_800 to 24.3 mV, and a fourth, the equalizer on the kit's devices, cannot conduct at X's mid-rail level (doc/failures.rst, Settled read). A core with the clamp pair at four times its area reads every margin with the strobe 12 ns after the edge, a clock of 60 to 66% duty at 50 MHz, which is not built |
| settled_read_duties | the access and array_access benches still clock every run at 50% duty; their access rows at 55% and their history and misread rows at 45% need the runs of a second duty, which no measured saving pays for yet |

## Getting started

The machine needs ngspice, Icarus Verilog, Yosys, OpenROAD and `signoff` on PATH, the OpenROAD
flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2, and Python 3.11 or
later with its venv module and a connection to PyPI. The first make of a fresh clone makes a
virtual environment in build/venv with the packages of pyproject.toml, and every recipe of the
Makefile runs with build/venv/bin first on PATH. When signoff is run by hand, build/venv/bin must
come first on PATH in the same way.

`make sim` is the main job of otter_fuse. It reads 0xA5C3 and its complement through the whole
circuit and prints q and the misreads, at tt, 1.2 V, 27 C unless a corner is given
(`make sim CORNER=slow VDD=0.9 T=-40`). `make array-sim` does the same for the array: its walk of
rows 0 and 1 in every column, 0xA5C3 and its complement, as array_read reads it. On a fresh
clone either also makes the environment, builds the sequencers, draws the sense core and merges
the fingers of its extraction.

`make check` is the test command, and `.ci/run` calls it after it has installed any missing
system packages and checked the tools. CI aims at 30 minutes on 8 cores and at most 1.1 times
the CPU time of commit b596600 run the same way on the same machine (see Run time).

## Commands

| command | what it does |
|---|---|
| `make check` | the test command: builds everything, runs pytest on every core and the logic benches, then `signoff run` on signoff/otter_fuse_array.toml, signoff/sense_core.toml, signoff/bit_column.toml, signoff/column_switch.toml, signoff/column_select.toml and signoff/otter_fuse.toml, the array's first for its long single runs, prints signoff/pending, and fails when a run did not pass |
| `make tables` | gm/ID, fT, delay and junction tables of sg13_lv NMOS, PMOS and gate-well-tied PMOS at tt and ss (doc/tables.md) |
| `make size` | first-cut sizes for 0.9 V at the slow corner from those tables |
| `make sim CORNER=slow VDD=0.9 T=-40` | reads 0xA5C3 and its complement through the whole circuit and prints q and the misreads (typical corner by default) |
| `make array-sim CORNER=slow VDD=0.9 T=-40` | the array's walk of rows 0 and 1 in every column, as array_read runs it, with q and the misreads (typical corner by default) |
| `make mc N=200` | fixed-seed mismatch on the sense core at slow, -40 C and 105 C, with misreads and offset sigma |
| `make access CORNER=slow`, `make supply` | the access and supply benches while designing; `signoff sim signoff/otter_fuse.toml program --corner slow` runs the program bench the same way |
| `make supply-whole` | the 16-fuse supply bench at tt with every cell of the synthesised sequencer on the kit's transistors, outside CI, against which the window view of the row supply_current is checked |
| `make layout` | draws build/layout/sense_core.gds, then runs signoff's DRC, LVS and extraction on it |
| `make layout-plot` | redraws doc/plots/layout.png and doc/plots/column_cells.png from the GDS |
| `make bit-column`, `make column-switch`, `make column-select`, `make header-output`, `make column-program` | draws the column cell and merges the fingers of its extraction (make all builds the first three) |
| `make cell-netlists` | each drawn column cell's bench at the five corners on the merged and on Magic's netlist (doc/cell_netlists.rst) |
| `make program-cells` | signs off the header output and the column program cell in their own configurations, which CI does not run (doc/program_cells.rst) |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow, then the flow's DRC of the final GDS, each corner's slack and the route violations |
| `make model CORNER=tt` | the model's block runs of the extracted core at one corner, then the model and the transistors on the access bench's reads; inside signoff it takes signoff's corner |
| `make model-dc CORNER=tt` | the model's DC block run alone, which gives the trip resistance of own row model_trip (the model_dc bench) |
| `make logic-bench` | the sequencer's self-checking bench around the model, in Icarus |
| `make array-logic-bench`, `make array-reset-test` | the array sequencer's self-checking bench around the array's model, every address programmed and read back, and its reset test, in Icarus (signoff's array_logic and array_reset) |
| `make array-logic-test` | the same bench at the array_read bench's 2 rows, which make check runs |
| `make array-model CORNER=tt` | the array model's block runs at one corner, its walk of all 256 bits, and the model against the transistors on array_access's reads |
| `make array-flow` | the array's sequencer through the stock OpenROAD flow in build/flow_array |
| `signoff sim signoff/otter_fuse_array.toml array_access --corner slow` | the array's access bench while designing; `array_read` runs its two-row walks the same way |
| `make array-program` | the array's full-length program outside CI: the sequencer as built programs fuse (1, 15) of the whole array at slow and at fast, and the whole walk runs to done; it writes doc/array_program.rst, failures too, and exits non-zero when a run failed |
| `make array-walk` | the whole 274-cycle walk of the whole array on transistors at tt and slow, and at slow on two sets of random words (word_set 1 and 2 of benches/array_walk_words.py), four runs at once outside CI; it writes doc/array_walk.rst with the misreads, done and run time |
| `make array-compare` | array_read's walk at slow on the reduced array and on the whole one; it writes doc/array_reduced.rst |
| `make offset-netlists` | 200 mc samples of seed 777 at slow, -40 C on the merged core netlist and on Magic's; it writes doc/offset_netlists.rst |
| `make mc-seeds` | mc and array_mc at slow, -40 C and 105 C, 200 samples each, on three seeds that no configuration uses (mc at 0.9 V and 0.8 V), one run after another outside CI; it writes doc/mc_seeds.rst with the stopped samples, misreads, offset sigma, both margins and CPU time of each run, and exits non-zero when a sample stops or misreads at 0.9 V (MC_SEEDS_JOBS sets the cores) |
| `make read-lift` | the mc deck on nominal devices at slow, 0.9 V, -40 C and 105 C, strobing at 50% duty, plain and with row 0 held until row 1's gate passes 0.8 V, outside CI; it writes doc/read_lift.rst with bf's bump, X's peak and the 300 ohm read's margin 9 and 9.9 ns after the edge |
| `make read-flip` | the 300 ohm read's fuse raised by bisection until the read flips on the mc deck's own 45% timing, nominal devices, at slow, 0.9 V, -40 C and 105 C and at 0.8 V, 105 C, outside CI; it writes doc/read_flip.rst with the flip and the margin on either side of it |
| `make array-mc` | 200 fixed-seed samples of array_mc at slow, -40 C and 105 C, the same at 0.8 V, and 40 at fast, 105 C, outside CI; it writes doc/array_mc.rst with the misreads, offset, sense signal and column gap, the 0.8 V misreads apart as stretch misses |
| `make array-supply` | the array's supply bench at tt on the whole array and the sequencer's whole view on kit transistors, about 24 CPU minutes, outside CI, against which the lean bench of the row array_supply_current is checked |
| `make supply-breakdown` | both IPs' supply benches with each block's vdd behind a 1 milliohm sense resistor, outside CI; it writes doc/supply_breakdown.rst |
| `make datasheet` | every bench of both IPs at every corner of its rows, both models, both access benches over temperature and supply and the array's program mismatch runs, then the generated tables and curves of doc/datasheet.rst (about 190 CPU minutes; DATASHEET_JOBS sets the cores) |
| `make threshold` | the recorded sweep of the trip resistance: 60 runs of the threshold bench on the extracted core, at every corner, -40 C and 105 C, ibias at 8, 10 and 12 uA, on time and late; it rewrites doc/threshold.rst and doc/plots/threshold.png, and exits non-zero when a run failed. Not run in CI |
| `make program` | the full-length program outside CI: the sequencer as built, with its 250-cycle pulse, programs row 1 at slow, at fast and at fast, -40 C, and the walk runs to done; it writes doc/program.rst with the worst stressed device of each run, failures too, and exits non-zero when a run failed |
| `make sequencer-spice` | the synthesised sequencer on the kit's transistors through the first rows of a read and the start of a program sequence (about 16 minutes of one core), outside pytest |
| `make gates` | reads 0xA5C3 and its complement at slow, 0.9 V, -40 C through the sequencer's netlist on the kit's transistor cells, times the rows and the strobe against the clock, and writes the record doc/gates.rst and the strobe's skew into benches/sequencer_skew.spice for the mc bench; `FLOW_NETLIST` names the netlist, by default the flow's build/flow/otter_fuse_seq.final.v (about 19 CPU minutes) |

The sign-off is `signoff`, a tool the project needs beside the EDA tools and the PDK. It runs
the benches at the corners of the limits file and holds each figure to its row. Only its last
line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Run time

For this commit the whole of `.ci/run` was run on fresh clones at the same time on one machine,
two pairs beside b596600 and one beside 454b078, the commit before this work, each side held to
four cores (taskset -c 0-3 and 4-7, the sides taken in turn), with an empty HOME, CI=true, no
standard input and a read-only copy of the shared folder beside each. The copy beside b596600
leaves out the five column cells' limits files that joined the locked set after it, because
with them b596600's lock check fails and its make check stops after its first configuration.
Every run ended with rc 0: pytest passed all 1239 cases, SIGNOFF PASS on otter_fuse_array,
sense_core and each cell configuration and SIGNOFF OPEN on otter_fuse (margin_300) for this
work and for 454b078, and SIGNOFF OPEN on its array configuration for b596600, as at its
commit. Every planted fault was caught (2 of 2 on the array, 1 of 1 on the core, the bit column
and the column select, 5 of 5 on the 16-fuse IP).

| run | cores | started | wall time | CPU time | against the run beside it |
|---|---|---|---|---|---|
| 19c7bd5, the core's substrate tie and ring, the code of this commit | 0-3 | 05:36 | 29 min 11 s | 90.6 min | 1.100 times b596600 (90.6 / 82.4) |
| b596600 | 4-7 | 05:36 | 23 min 04 s | 82.4 min | |
| 19c7bd5 | 4-7 | 06:08 | 26 min 05 s | 82.8 min | 1.015 times 454b078 (82.8 / 81.6) |
| 454b078, the commit before this work | 0-3 | 06:08 | 25 min 56 s | 81.6 min | |
| 5f17033, 19c7bd5 with its figures in the documents, a fresh clone of main | 4-7 | 06:40 | 24 min 25 s | 76.7 min | 1.105 times b596600 (76.7 / 69.4) |
| b596600 | 0-3 | 06:40 | 19 min 34 s | 69.4 min | |

The runs of 19c7bd5 and 5f17033 gave the same value in each of the 2,854 values that the two
IPs' signoff runs list. The machine was faster than in the pairs of the work before
(b596600 took 69 to 82 CPU minutes here and 112 to 138 there, doc/run_time.md), and one pair
differs from the next by several percent. This work adds no bench and no run: the core's
extraction keeps its 43 merged MOSFETs and moves a few capacitors by tenths of a fF. Timed on
this machine with paired runs of the same run folder on the two extractions, one core a run
(the median of the pairs' ratios), an mc run took 1.004 times as long (10 pairs), an access run
at slow, -40 C, 8 uA 0.987 times (5 pairs) and an array_access run at slow 0.94 times (5 pairs,
a wide spread). CI's CPU time came to 1.100 (1.0995) and 1.105 times b596600's in the two
pairs, at and over the 1.1 allowed, as in the work before (signoff/pending, ci_cpu_budget).

The pairs of earlier work are in doc/run_time.md.

## Where the rest is

| file | what it holds |
|---|---|
| doc/datasheet.rst | the datasheet of both IPs: ports, timing, programming, the generated tables of characteristics and model parameters, and the curves |
| doc/design.md | the design block by block, the layout, the array's floorplan and wires, and the map of cells, benches and code |
| doc/design_review.rst | the findings of the plan's reviews, each with its fix and the test or run that covers it |
| doc/failures.rst | every design failure met on the way, with its cause and fix |
| doc/run_time.md | the pairs of CI runs beside b596600 that earlier work was held to |
| doc/flow.rst, doc/gates.rst | both sequencers through the stock flow, and the flow's netlist read on the kit's transistors |
| doc/threshold.rst, doc/program.rst, doc/array_*.rst, doc/supply_breakdown.rst, doc/offset_netlists.rst, doc/mc_seeds.rst, doc/read_lift.rst, doc/read_flip.rst | the records of the make targets outside CI, each generated by its target |
| signoff/pending | every figure not yet met and every part not yet built, which CI prints |
