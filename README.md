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
rises, and the program header drives 1280 times ibias into bf for PROG_CYCLES cycles (250 by
default, 5 us at 50 MHz). The fuse line is held at vss whenever neither a read nor a program is
on, so it cannot drift up with vprog. The walk then reads every row as after a plain reset.

- The header mirrors ibias in two stages: twenty copies of the clamp bias's diode under an hv
  cascode, then a 1:64 hv PMOS mirror of 1600u/0.6u, which stays near saturation with 0.55 V
  across it. The cascode's gate comes from a replica stack fed from vwl, so the first stage sees
  the diode's own VGS at every corner. With the gate at VDD it lost 20% at ss, -40 C and gained
  as much at ff.
- A row driver switches g_k from VDD-domain signals in a read: an lv switch under an hv cascode
  pulls the output PMOS's gate down, and wl itself pulls it up through a switch that is on only
  in read mode. A rising wl acts one inverter later than a falling one, so the last row falls
  below 0.3 V before the next one passes it at every corner. In program the level shifter
  flips with vwl at vprog, and the read pull-down is off.
- wl_supply's VDD switch (800u) has its well on vwl, and the vprog switch its well on the higher
  of vprog and vwl. Each switch that is off has its gate at its higher terminal, and the VDD
  switch turns on again only once a ratioed inverter has drained vwl near VDD, so no current
  flows from one supply to the other.
- With VDD absent every program switch stays off. The header's enable is held low by a
  resistor, and the vprog switch's gate is held at its well.

## Layout

The sense core (the read path above, with the column isolation and the reference leg's
replicas, but not the column, its drivers, wl_supply or the header) is drawn flat by
layout/sense_core.py, which places the kit's PCells and draws every wire with gdstk, and is
checked and extracted by signoff. It measures 253.8 um by 16.6 um (4220 um2). The 1 pF MIM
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
- Mbr, Mir and Mi form one row of nmosHV fingers of 10 um under one thick-oxide marker, between
  the reference leg and the clamp pair, with Mir beside Mi. bf leaves on a 2.5 um Metal3 bar
  along the core's top edge, where the column's wide fuse line will land.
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
| cells/prog_header.spice | the program current source from vprog onto bf, and the fuse line's hold |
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
| benches/sequencer_cosim.spice | the sequencer in Icarus through d_cosim, behind kit stdcell drivers |
| benches/ | the decks and their posts; column.spice, strobes.spice, access_reads.spice, program_ip.spice and walk.spice are the stimulus that several decks share |
| synth/ | Yosys synthesis on sg13g2_stdcell, and the sequencer's SPICE view on the kit's cells, which Yosys writes behind the kit input buffers and output drivers of synth/otter_fuse_seq_io.v |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and its timing at each corner |
| model/ | the real-number model of the sense core, column and program header, its access bench, and its block-run decks |
| otter_fuse/ | measurement (overstress.py flattens the cells for the overstress figures), the model's parameter runs, the datasheet's tables and curves, the sweeps and the full-length program's record |
| doc/datasheet.rst | the datasheet |

## Results

Each row's figure is given twice: on the schematic, where the six drawn cells carry no wire
loads since the extraction took them over, and on the core as drawn and extracted. Both come
from one `signoff sim signoff/otter_fuse.toml read access mc supply` of the commit that added
these figures, the schematic one with `--schematic`; the core's own rows come from
`signoff run signoff/sense_core.toml`. The mismatch rows use 200 fixed-seed samples at each
temperature, and ibias is 10 uA unless a row says otherwise.

| row | limit | schematic | extracted core | where |
|---|---|---|---|---|
| pattern read, typical (read_typical) | 0 misreads | 0 | 0 | tt |
| pattern read, every corner (read_pattern) | 0 misreads | 0 at each corner | 0 at each corner | tt, slow, fast, sf, fs |
| access time, read-enable edge to dout | at most 20 ns | 12.14 ns | 13.17 ns | slow, 0.9 V, -40 C |
| misreads over mismatch (mismatch_reads) | 0 | 0 in 400 samples | 0 in 400 samples | slow, -40 C and 105 C |
| offset sigma, share of Iref | at most 6% | 2.75% (-40 C), 2.12% (105 C) | 2.83% (-40 C), 2.22% (105 C) | slow |
| selected-fuse voltage | at most 0.1 V | 0.0779 V | 0.0777 V | fast, 1.32 V, 105 C |
| forward junction current | at most 2 uA | 0.058 uA | 0.068 uA | fast, 1.32 V, 105 C |
| supply current at 50 MHz, all fuses at 300 ohm | at most 560 uA | 295 uA | 295 uA | tt, 1.2 V, 27 C |
| unknown outputs after reset (Icarus) | 0 | 0 | 0 | RTL |
| mirror VSG (own row) | at most 0.50 V | 0.426 V | 0.426 V | slow, 0.9 V, -40 C |
| junction current when hot (own row) | at most 2 uA | 0.140 uA | 0.164 uA | slow, 0.9 V, 105 C |
| selected-fuse voltage over ibias (own row) | at most 0.1 V | 0.0883 V | 0.0881 V | every corner, -40 C and 105 C, 8 and 12 uA; worst at tt, 105 C, 12 uA |
| access bench misreads (own row) | 0 | 0 | 0 | as above |
| read history, 800 ohm after 300 ohm and after open (own row) | at most 20 mV | 6.1 mV | 6.1 mV | as above; worst at slow, 105 C, 8 uA and at fast, -40 C, 12 uA |
| 0.8 V misreads (stretch) | 0 | 0 in 400 samples | 0 in 400 samples | slow |
| 800 ohm programmed limit (stretch) | 0 | 0 in 400 samples | 0 in 400 samples | slow |
| core reads on a bench column (core_reads) | 0 misreads | | 0 at each corner | tt, slow, fast, sf, fs |
| DRC (kit's KLayout deck), LVS | 0 errors, match | | 0 errors, match | sense_core |
| model against transistors, access time (model_agreement) | at most 15% | | 0.86% (13.28 ns against 13.17 ns) | worst at slow; every corner |
| model against transistors, decision time (own row) | at most 15% | | 3.1% (1.065 ns against 1.100 ns) | worst at fast; every corner |
| model's trip resistance (own row) | 408 to 735 ohm | | 506 to 599 ohm | fast to slow |
| model's misreads on the access reads (own row) | 0 | | 0 | every corner |
| sequencer's bench around the model (logic_bench) | 0 failures | 0 | | RTL, model at its default parameters |

The datasheet (doc/datasheet.rst) gives the same figures as minimum, typical and maximum over
the corners. Its tables and curves are generated by `python3 -m otter_fuse.datasheet`, which
`make datasheet` calls, from the runs named at the head of doc/characteristics.rst. Those runs,
made at commit 7d54504 with the circuit as it is now, gave every extracted figure above again;
the model rows above are from their model run.

The sequencer goes through the stock OpenROAD flow with no routing violation, and with
2.90 ns of setup and 0.31 ns of hold slack at slow and 3.43 ns and 0.098 ns at fast, all with
the 5% derate, on the routed layout with the flow's extraction. The flow's own DRC of the
final GDS flags no rule that bears on the block; it flags its 15 whole-chip density and fill
rules, which are listed and left to the chip (own row flow_drc). The note on the sequencer
flow (doc/flow.rst) gives its constraints, settings, cell count and run time.

`make gates` reads the pattern and its complement at slow, 0.9 V, -40 C with the sequencer on
the kit's transistor cells and the core extracted, outside CI. Its run on the flow's final
netlist (build/flow/otter_fuse_seq.final.v, 158 cells) passed with 0 misreads, every row and
done right in both walks, in 25.2 CPU minutes; doc/gates.rst is that run's record. An earlier
run on the Yosys netlist passed too, in 16 CPU minutes.

Notes on the figures:
- The trip sits near 600 ohm at slow, not at 550 ohm, because the reference is rppd at its wcs
  corner while the bench fuses are ideal resistors. On the extracted core the mean offset is
  -4.2% at -40 C and -5.0% at 105 C, and the widest trip of the 400 samples at 0.9 V is
  713.6 ohm (733.6 ohm on the schematic), 11% short of the 800 ohm stretch limit.
- The access time is the strobe half a period after the wordline plus 3.2 ns of decision on the
  extracted core. The drawing adds about 1 ns, most of it on outp, outn, q and qb, which carry
  about 11 fF of wire each.
- The bitline sits near 38 mV at the trip, below the plan's 50 mV, because a lower replica
  drop keeps the open fuse under 90 mV at 12 uA. Iref with the bleed is about 100 uA at tt.
- The supply current is within the plan's 360 uA budget.
- The planted faults are caught on the extracted core: with the mirror's well on vdd in cell
  and drawing, mirror_vsg reads 0.507 V at slow, -40 C, and with the well's tap strapped to vdd
  in the drawing alone, LVS reports nwell and vdd shorted.
- The trip resistance of the extracted core, swept by `make threshold` on 2026-12-19 (see
  doc/threshold.rst and doc/plots/threshold.png), lies between 482.9 ohm (fast, 105 C, 8 uA)
  and 618.9 ohm (slow, -40 C, 8 uA) with ibias on time, at every corner, both temperatures and
  8 to 12 uA, and every read at 300 ohm, 1 kohm and open stayed right. The trip after an open
  fuse is 2 to 21 ohm below the one after 300 ohm. These runs have no mismatch.
- With ibias stepping on only with ren, which the ports do not allow, the second read after
  it misread 1 kohm at tt, -40 C, 8 uA, found no trip up to 1 Mohm at slow and sf, -40 C,
  8 uA, and left dout undecided at slow, -40 C, 10 uA. The fourth read, which begins 80 ns after
  ibias, trips within 12.3 ohm of the same run with ibias on time.
- doc/plots/access_slow.png shows the ten reads of the access bench at slow on the extracted
  core, doc/plots/offset_slow.png the offset of its 400 samples at 0.9 V and
  doc/plots/junction.png the well current over temperature. They are made by
  `python3 -m otter_fuse.datasheet` from the runs named at the head of doc/characteristics.rst.
  doc/plots/layout.png is made by `make layout-plot` from the GDS.

## Getting started

The machine needs ngspice, Icarus Verilog, Yosys, OpenROAD and `signoff` on PATH, the OpenROAD
flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2, and Python 3.11 or
later with its venv module and a connection to PyPI. Nothing is installed into the system Python.
The first make of a fresh clone makes a virtual environment in build/venv with the packages of
pyproject.toml (numpy, matplotlib, gdstk, klayout, psutil and pytest), which took 36 s, and makes
it again whenever pyproject.toml changes. Every recipe of the Makefile runs with build/venv/bin
first on PATH, so the bench posts and fault builds that signoff starts use it as well. When
signoff is run by hand, build/venv/bin must come first on PATH in the same way.

`make sim` is the main job. It reads 0xA5C3 and its complement through the whole circuit at tt,
1.2 V, 27 C and prints q and the misreads. On a fresh clone it also makes the environment, builds
the sequencer and draws the sense core, and took 5.7 minutes of wall time on one core with other
runs on the machine. Once these are built, a run took 3 to 4 minutes.

`make check` is the test command, and `.ci/run` calls it after it has installed any missing system
packages and checked the tools. It is meant to take about 30 minutes on 8 cores, which is what CI
aims at. The last measured run is given under Run time.

## Commands

| command | what it does |
|---|---|
| `make check` | the test command: builds everything, runs pytest and the logic benches, then `signoff run` on signoff/otter_fuse.toml and signoff/sense_core.toml, and prints signoff/pending |
| `make tables` | gm/ID, fT, delay and junction tables of sg13_lv NMOS, PMOS and gate-well-tied PMOS at tt and ss (doc/tables.md) |
| `make size` | first-cut sizes for 0.9 V at the slow corner from those tables |
| `make sim CORNER=slow VDD=0.9 T=-40` | reads 0xA5C3 and its complement through the whole circuit and prints q and the misreads (typical corner by default) |
| `make mc N=200` | fixed-seed mismatch on the sense core at slow, -40 C and 105 C, with misreads and offset sigma |
| `make access CORNER=slow`, `make supply` | the access and supply benches while designing; `signoff sim signoff/otter_fuse.toml program --corner slow` runs the program bench the same way |
| `make layout` | draws build/layout/sense_core.gds, then runs signoff's DRC, LVS and extraction on it |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow, then the flow's DRC of the final GDS, each corner's slack and the route violations |
| `make model CORNER=tt` | the model's block runs of the extracted core at one corner, then the model and the transistors on the access bench's reads; inside signoff it takes signoff's corner |
| `make logic-bench` | the sequencer's self-checking bench around the model, in Icarus |
| `make datasheet` | every bench at every corner, the model, and access runs over temperature, then doc/characteristics.rst, doc/model_parameters.rst and the datasheet's curves (about 45 min on 8 cores) |
| `make threshold` | the recorded sweep of the trip resistance: 60 runs of the threshold bench on the extracted core, at every corner, -40 C and 105 C, ibias at 8, 10 and 12 uA, on time and late; it rewrites doc/threshold.rst and doc/plots/threshold.png, and exits non-zero when a run failed. Not run in CI |
| `make program` | the full-length program outside CI: the sequencer as built, with its 250-cycle pulse, programs row 1 at slow and at fast and the walk runs to done; it writes doc/program.rst, failures too, and exits non-zero when a run failed |
| `make sequencer-spice` | the synthesised sequencer on the kit's transistors through the first rows of a read and the start of a program sequence (about 16 minutes of one core), outside pytest |
| `make gates` | reads 0xA5C3 and its complement at slow, 0.9 V, -40 C through the sequencer's netlist on the kit's transistor cells, and writes the record doc/gates.rst; `FLOW_NETLIST` names the netlist, by default the flow's build/flow/otter_fuse_seq.final.v |

The sign-off is `signoff`, a tool the project needs beside the EDA tools and the PDK. It runs
the benches at the corners of the limits file and holds each figure to its row. Only its last
line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Run time

Each bench's runs were timed once, four at a time on 8 cores, and compared with the plan's
target. The extracted core roughly doubles an mc sample, so mc is over the plan's 5 s. With
the model, the logic bench and the flow, the whole of `.ci/run` on a fresh clone of commit
4f9421b took 40 min of wall time on 8 cores (26 min of it the spec rows of
signoff/otter_fuse.toml, 6 min its faults and 7.2 min pytest), which is over the 30 minutes
aimed at. In that run the 800 mc samples were 7624 s of the spec rows' 11560 s of run time
(each run's time from its command file to the end of its log, summed; about 9.5 s a sample), read 1111 s, access 1875 s, model 612 s, supply 220 s and the flow
119 s. signoff's own header sets reltol=1e-4 for every deck, so the mc deck keeps it.

| bench | runs in CI | time each, schematic | time each, extracted core | target |
|---|---|---|---|---|
| read | 5 corners | 94 s | 146 s | 3 min |
| access | 25, plus 1 for the fault | 51 s | 60 s | 1 min |
| mc | 800 samples | 3.8 s | 7.8 s | 5 s |
| supply | 1 | 183 s | 210 s | 8 min |
| core (signoff/sense_core.toml) | 5 | | under 15 s | 30 s |
| reset, logic | 1 each | under 1 s | | |
| model | 5 corners, plus 5 for the fault | | 100 to 110 s (block runs 35 s, transistor access reads 60 s) | 1 min |
| flow | 1 | 109 s of wall time on 2 cores | | 5 min |
| threshold (`make threshold`, not in CI) | none | | 74 to 144 s, 60 runs in 54 min of wall time and 105 min of CPU on 2 cores | |
| pytest | | 397 s in CI, most of it one transistor run of the synthesised sequencer | | |
| gates (`make gates`, not in CI) | none | | 25.2 min on the flow's netlist (24.1 min in an earlier run), 16 min on the Yosys netlist | |

The mc bench uses strobes made by PWL sources through kit buffers on the sequencer's timing.
The co-simulation alone cost 17 to 20 s for 550 ns in a run of the sequencer by itself, about as
much again as an mc sample. The access, read and supply benches run the sequencer itself.
