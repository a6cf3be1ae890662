# otter-fuse

otter-fuse is the eFuse macro of an SoC's boot-configuration and key store, on IHP SG13G2. One
column of 16 fuses is read at power-up into a shadow register, and one fuse at a time can be
programmed from a second supply, vprog, on sg13_hv devices. The read is built to give zero
misreads over corners and mismatch from 1.32 V down to 0.9 V, and from -40 C to 105 C. An
unprogrammed fuse is at most 300 ohm and a programmed one at least 1 kohm. The datasheet is
doc/datasheet.rst.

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
rises, and the program header drives about 1050 times ibias into bf for PROG_CYCLES cycles (250 by
default, 5 us at 50 MHz). The fuse line is held at vss whenever neither a read nor a program is
on, so it cannot drift up with vprog. The walk then reads every row as after a plain reset.

- The header takes ibias in program through its own reference, two stacks of eight 160u/1u
  lv NMOS in series. Their threshold lies about 90 mV under that of the clamp bias's 0.45u
  diode, so they draw 85 to 93% of ibias, and their area holds the program current to under
  1% a sigma of mismatch. The copy goes through a 1:5 lv PMOS stage, a 1:8.2 lv NMOS stage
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

The sense core (the read path above, with the column isolation and the reference leg's
replicas, but not the column, its drivers, wl_supply or the header) is drawn flat by
layout/sense_core.py, which places the kit's PCells and draws every wire with gdstk, and is
checked and extracted by signoff. It measures 212.3 um by 24.3 um (5165 um2). The 1 pF MIM
lies over the clamp bias and the bleeds, at the left. The column, the row drivers, wl_supply
and the header are not drawn yet, and keep estimated wire loads in their cells.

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
- Mbr, Mir and Mi form one row of nmosHV fingers of 20 um under one thick-oxide marker, between
  the reference leg and the clamp pair, with Mir beside Mi. bf leaves on a 2.5 um Metal3 bar
  along the core's top edge, where the column's wide fuse line will land. The fingers were
  10 um before, and the extraction gives every finger its own MOSFET, so at 20 um the three
  devices cost 50 MOSFETs in every deck in place of 100, and the core grew 7.7 um taller.
- The rest of the StrongARM and the SR latch form one NMOS and one PMOS row with a Metal3
  channel between them.
- The drawing reads every device size from the cells, so a change of size redraws with the
  same wiring. Each block's wire loads left its cell once drawn, because the extraction
  supplies them.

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
| cells/prog_header.spice | the program current source from vprog onto bf with its own reference on ibias, and the fuse line's hold |
| cells/column_switch.spice | Mi, the hv column isolation between bf and the clamp's bitline |
| cells/clamp_bias.spice | replica diode and 1.5 kohm rppd from ibias, 1 pF MIM on VC, bitline hold |
| cells/clamp_pair.spice | matched 48u/0.45u clamps and the two 1 kohm bleeds, switched by ren |
| cells/ref_leg.spice | 550 ohm rppd between Mir and Mbr, the replicas of Mi and a bit device |
| cells/mirror.spice | gate-and-well-tied 100u/0.45u mirror pair and the 22 kohm X load |
| cells/strongarm.spice | PMOS-input StrongARM with its pair in the VG well |
| cells/sr_latch.spice | NOR latch, cleared while ren is low, and the dout buffer |
| cells/sense_core.spice, cells/otter_fuse.spice | the levels above, which the decks include |
| layout/sense_core.py, layout/plot.py | the drawing of the sense core and its picture |
| rtl/otter_fuse_seq.sv | the sequencer: reset synchroniser, read walk and program sequence |
| benches/sequencer_cosim.spice | the sequencer in Icarus through d_cosim, behind the kit stdcells of its netlist on the nodes that it drives or reads inside the IP (the cells on the IP's own pins are left out) |
| benches/ | the decks and their posts; column.spice, column_read.spice, strobes.spice, wordlines.spice, access_reads.spice, program_ip.spice and walk.spice are the stimulus that several decks share. program_mc.sp runs the header with its reference, the sense core's clamp bias and column switch, and the fuse column with a bench fuse, over mismatch, and program_reset.sp asserts rst_n in the middle of the pulse. program_rows.spice is the IP with rows 4 to 15, which the program bench never raises, in one driver of m = 12, and column_read.spice holds the header's and the wordline supply's read state for the mc bench and the model's block runs |
| synth/ | Yosys synthesis on sg13g2_stdcell, and the sequencer's SPICE view on the kit's cells, which Yosys writes behind the kit input buffers and output drivers of synth/otter_fuse_seq_io.v |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and its timing at each corner |
| model/ | the real-number model of the sense core, column and program header, its access bench, and its block-run decks |
| otter_fuse/ | measurement (overstress.py flattens the cells for the overstress figures), the model's parameter runs, the datasheet's tables and curves, the sweeps and the full-length program's record |
| doc/datasheet.rst | the datasheet |

## Results

Every figure below is on the sense core as drawn and extracted, with the column, its drivers,
wl_supply and the header as schematics. This commit's figures come from the `.ci/run` of
commit 0a13476 on a fresh clone (`signoff run signoff/otter_fuse.toml` and
`signoff run signoff/sense_core.toml`, both SIGNOFF PASS). The last landing's figures are those of its
README, from the `.ci/run` of commit 33c41bf. The program bench holds rows 4 to 15, which it
never raises, in one driver of m = 12, and the make program record keeps the whole IP; the
program_mc operating points take the sense core's clamp bias and column switch from their
cells. The mismatch rows use 200 fixed-seed samples at
each temperature, and ibias is 10 uA unless a row says otherwise.

| row | limit | last landing | this commit | worst at |
|---|---|---|---|---|
| pattern read, typical (read_typical) | 0 misreads | 0 | 0 | tt |
| pattern read, every corner (read_pattern) | 0 misreads | 0 at each corner | 0 at each corner | every corner |
| access time (access_time) | at most 20 ns | 13.63 ns | 13.60 ns | slow, 0.9 V, -40 C |
| misreads over mismatch (mismatch_reads) | 0 | 0 in 400 samples | 0 in 400 samples | slow, -40 C and 105 C |
| offset sigma, share of Iref (offset_sigma) | at most 6% | 3.02% (-40 C), 2.35% (105 C) | 3.07% (-40 C), 2.36% (105 C) | slow |
| selected-fuse voltage (fuse_voltage) | at most 0.1 V | 0.0759 V | 0.0759 V | fast, 1.32 V, 105 C |
| forward junction current (junction_current) | at most 2 uA | 0.055 uA | 0.054 uA | fast, 1.32 V, 105 C |
| supply current at 50 MHz, all fuses at 300 ohm (supply_current) | at most 560 uA | 441 uA | 441 uA | tt, 1.2 V, 27 C |
| mirror VSG (own row mirror_vsg) | at most 0.47 V | 0.425 V | 0.425 V | slow, 0.9 V, -40 C |
| junction current when hot (own row junction_slow_hot) | at most 2 uA | 0.151 uA | 0.151 uA | slow, 0.9 V, 105 C |
| selected-fuse voltage over ibias (own row fuse_voltage_bias) | at most 0.1 V | 0.0867 V | 0.0867 V | slow, 105 C, 12 uA |
| access bench misreads (own row access_misreads) | 0 | 0 | 0 | every corner, -40 C and 105 C, 8 and 12 uA |
| read history, 800 ohm after 300 ohm and after open (own row read_history) | at most 20 mV | 14.1 mV | 14.1 mV | slow, -40 C, 8 uA |
| 0.8 V misreads (stretch low_supply_reads) | 0 | 1 bit in each of the 200 samples at -40 C, 0 at 105 C (missed) | 1 bit (the 300 ohm read) in each of the 200 samples at -40 C, 0 at 105 C (missed) | slow |
| 800 ohm programmed limit (stretch programmed_800) | 0 | 0 in 400 samples | 0 in 400 samples | slow |
| core reads on a bench column (core_reads) | 0 misreads | 0 at each corner | 0 at each corner | every corner |
| DRC (kit's KLayout deck), LVS | 0 errors, match | 0 errors, match | 0 errors, match | sense_core |
| model against transistors, access time (model_agreement) | at most 15% | 2.72% | 2.53% | slow |
| model against transistors, decision time (own row model_decision) | at most 15% | 3.95% | 2.25% | tt |
| model's trip resistance (own row model_trip) | 408 to 735 ohm | 503 to 604 ohm | 503 to 604 ohm | fast to slow |
| model's misreads on the access reads (own row model_misreads) | 0 | 0 | 0 | every corner |
| sequencer's bench around the model (logic_bench) | 0 failures | 0 | 0 | RTL |
| unknown outputs after reset (logic_reset) | 0 | 0 | 0 | RTL |
| reads with vprog grounded and at 3.6 V (own row access_misreads_vprog), at 3.0 V (access_misreads_slow) | 0 | 0 | 0 | slow |
| access time with vprog grounded and at 3.6 V (own row access_time_vprog) | at most 20 ns | 13.63 ns | 13.60 ns | slow |
| row gap, vprog at the corner's value (own row row_gap) | at least 0 ns | 0.52 ns | 0.52 ns | fast, -40 C, 12 uA |
| row gap, vprog grounded (own row row_gap_grounded) | at least 0 ns | 0.59 ns | 0.59 ns | fast |
| row gap, vprog 3.6 V (own row row_gap_vprog_high) | at least 0 ns | 3.47 ns | 3.48 ns | slow |
| program current after the header settles (own row program_current) | 8 to 16 mA | 8.36 to 14.22 mA | 8.38 to 14.22 mA | slow, -40 C, 8 uA, 300 ohm; fast, -40 C, 12 uA, 100 ohm |
| program current over mismatch (own rows program_mc_low, program_mc_high) | 8 to 16 mA on every sample | 8.25 to 8.64 mA; 13.51 to 14.26 mA | 8.26 to 8.60 mA; 13.45 to 14.18 mA | slow, -40 C, 8 uA, 300 ohm; fast, 105 C, 12 uA, 100 ohm |
| most loaded unselected fuse during the pulse (own row unselected_current) | at most 10 uA | 0.070 uA | 0.069 uA | fast, 105 C |
| overstress, lv, program run (own row program_overstress_lv) | at most 1.45 V | 1.351 V | 1.351 V | fast, 105 C: the header's xnc, n2 to vss |
| overstress, hv, program run (own row program_overstress_hv) | at most 3.96 V | 3.732 V | 3.732 V | fast, -40 C: the wordline supply's xvs, vprog_on to vprog |
| misreads of the programmed row and its neighbours (own row program_misreads) | 0 | 0 | 0 | every run |
| vwl back before the walk, program with vprog 3.6 V (own row program_vwl_margin) | at least 0 ns | 73.7 ns | 73.7 ns | slow |
| current into VDD entering program (own rows program_entry_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0.057 mA, 0.010 pC | 0.079 mA, 0.0093 pC | fast, -40 C, 8 uA, 100 ohm (the whole IP: 0.058 mA, 0.0098 pC) |
| reset in the pulse: current into VDD (own rows reset_reverse_current, _charge) | at most 0.1 mA, 1 pC | 0 mA, 0 pC | 0 mA, 0 pC | fast and sf, vprog 3.6 V |
| reset in the pulse: overstress (own rows reset_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.347 V, 3.726 V | 1.347 V, 3.726 V | fast |
| reset in the pulse: vwl back before the walk (own row reset_vwl_margin) | at least 0 ns | 88.1 ns | 88.1 ns | sf |
| largest fuse current, vprog before VDD (own row vprog_first_fuses) | at most 10 uA | 2.33 uA | 2.33 uA | tt |
| overstress, vprog before VDD (own rows vprog_first_overstress_lv, _hv) | at most 1.45 V, 3.96 V | 1.320 V, 3.602 V | 1.320 V, 3.602 V | fast; slow |

The planted faults are each caught in that run: the mirror's well on vdd reads mirror_vsg
0.505 V, the reference rppd at half length puts the model's trip at 260 to 314 ohm,
wl_supply's VDD switch with its well on vprog misreads 3 bits at slow with vprog at 3.6 V, the
header enabled with ren fails 6010 checks of the logic bench and the short row walk 123, and
the mirror's well tap on vdd fails LVS of the drawn core.

Notes on the figures:
- The program current is now about 1050 times ibias, from the header's own reference. Its
  spread over the 40 runs of the program bench and the mismatch runs sit inside the window with
  a margin at both ends, where the last landing's were 2% from each end with no mismatch run.
- The design target for overstress is 95% of each limit (1.38 V lv, 3.76 V hv) in every run.
  The full-length program (`make program`, doc/program.rst, run on the cells and benches of
  this commit, which keeps the whole IP with all 16 drivers) reached 1.347 V lv and 3.732 V hv,
  on the wordline supply's xrnl and xvs, at fast and at fast, -40 C.
- The supply current fell by 80 uA with the row driver's follower, which stops the output
  stage fighting its read pull-down. The split of the current by block is not measured yet
  (pending row supply_breakdown).
- The 0.8 V stretch row is still missed at -40 C. A copy of the mc bench that drove its rows
  from sources with the driver's 0.9 V edges read every bit at 0.8 V in 4 samples, so the slower hv row at
  0.8 V is what costs the bit. The bit is the 300 ohm read: just before its strobe X is still
  175 to 230 mV above VG in the 200 samples at -40 C (-17 to +28 mV at 105 C, and -66 to -4 mV
  at 0.9 V, -40 C), as the mc bench's signal_mv prints it. It gates nothing and stands in
  signoff/pending.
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
the sequencer and draws the sense core; the read itself took 4.3 minutes of one core in the CI
run named under Run time.

`make check` is the test command, and `.ci/run` calls it after it has installed any missing system
packages and checked the tools. CI aims at 30 minutes and 200 CPU minutes on 8 cores, and the
last measured run met both, the CPU time by 1.5% (see Run time).

## Commands

| command | what it does |
|---|---|
| `make check` | the test command: builds everything, runs pytest on every core and the logic benches, then `signoff run` on signoff/otter_fuse.toml and signoff/sense_core.toml, and prints signoff/pending |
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

The whole of `.ci/run` on a fresh clone of commit 0a13476, with an empty HOME, CI=true and a
read-only copy of the shared folder beside it, took 28 min 40 s of wall time on 8 cores and
197.1 CPU minutes, as the run's own last lines print them, within the 30 minutes and 200 CPU
minutes aimed at. pytest took 51 s (634 tests) on every core, the spec rows of
signoff/otter_fuse.toml 25.0 min and its faults 87 s. Each bench's runs are timed from the
command file to the end of the post's log, and summed below; they ran eight at a time, and
their sum, 195.2 min, is most of the CPU time. A last fresh-clone run, of commit 9b43729 (the
mc deck writing its transient record once, the same figures), took 27 min 45 s and 195.5 CPU
minutes.

| bench | runs in CI | time each | sum | commit 33c41bf |
|---|---|---|---|---|
| mc | 800 samples | 6.6 s median, 10.7 s at most | 5473 s | 6694 s |
| program | 42 | 47 s median, 58 s at most | 2004 s | 3167 s |
| access | 31, plus 3 for two faults | 55 s median, 61 s at most | 1707 s | 1810 s |
| read | 5 corners | 175 s median | 877 s | 957 s |
| model | 5 corners | 84 s median | 425 s | 477 s |
| program_mc | 400 samples | 1.0 s median | 420 s | 711 s |
| supply | 1 | 284 s | 284 s | 277 s |
| flow | 1 | 229 s of wall time | 229 s | 187 s |
| vprog_first | 5 corners | 40 s median | 195 s | 194 s |
| program_reset | 2 | 35 s median | 71 s | 94 s |
| model_dc | 5 corners, plus 5 for the reference fault | 4.6 s median | 24 s | |
| core (signoff/sense_core.toml) | 5 | 22 s of wall time for its spec rows | | 88 s |
| reset, logic | 1 each, plus 2 for the faults | under 1 s | | |
| faults in all | 5 of signoff/otter_fuse.toml, 1 of signoff/sense_core.toml | | 87 s and 5 s of wall time | 7.5 min |
| full program (`make program`, not in CI) | 3, at once | about 5 min of wall time | | 16 min |

The margin on the CPU time is small, and the machine's speed moved by more than that during
this work: an mc sample that took 4.5 s alone on it after the run of commit 0ba0da5 took 6.2
to 6.9 s alone an hour later, and benches that did not change took 4 to 18% longer from one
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
