# otter-fuse

otter-fuse is the eFuse read path of an SoC's boot-configuration and key store, on IHP SG13G2
lv devices. One column of 16 fuses is read at power-up into a shadow register. It is built
to read with zero misreads over corners and mismatch from 1.32 V down to 0.9 V, and from
-40 C to 105 C. An unprogrammed fuse is at most 300 ohm and a programmed one at least 1 kohm.

The sense is current-mode. A source-follower clamp holds the selected fuse near 50 mV, a
PMOS mirror copies the current of a 550 ohm reference leg onto the column's clamp drain X,
and a StrongARM compares X with the mirror's gate VG at the strobe. At 0.9 V and slow, -40 C
the mirror's VSG, the clamp's VDS, the row select and the fuse leave little headroom, so the
mirror PMOS have gate and n-well tied. Their source-well junction is forward-biased by VSG,
which lowers |VT| by about 75 mV and holds them in moderate inversion (VSG 0.44 V where a
plain well needs 0.53 V). The StrongARM's input pair sits in a well on VG as well.

```
 vdd ──┬────────────────────────────┬───────────────────────────────────
       M1 ◄── VG: gates and wells ──► M2
       │ VG                         │ X ──── StrongARM ──── SR latch ──── dout
       │          eq: X to VG       │        inp = X, inn = VG, strobe sae
      Mcr ◄─────────── VC ────────► Mcc
       │ blr                        │ bl
   550 ohm         Rb      Rb       fuse k
       │            │       │       │
   replica select  ren     ren      select k ◄── wl[k]    (15 rows unselected)
 vss ──┴────────────┴───────┴───────┴───────────────────────────────────

 VC: ibias into a diode and 4.1 kohm, then 1 kohm to VC, which has 1 pF to vss
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 0.9 V to 1.32 V |
| clk | input | read clock, 50 MHz, 45 to 55% duty; a slower clock reads correctly with a longer access time |
| rst_n | input | active low, asserted asynchronously, released through two flops; its release starts the walk |
| ibias | input | 10 uA (within 20%) into the pin, valid at least 100 ns before rst_n is released |
| q[15:0] | output | shadow register, zero from reset until done rises |
| done | output | high once all 16 rows are read; the read path is then off and draws only ibias |

The walk takes 19 cycles from the synchronised release: ren rises at cycle 2 with no row
selected, wl[k] at cycle 3 + k, the strobe sae half a period after each wordline, and done at
cycle 19 (380 ns at 50 MHz).

## Blocks

| file | contents |
|---|---|
| cells/fuse_column.spice | 16 bench-model fuses (rfuse0 to rfuse15) on 16u/0.13u row selects |
| cells/clamp_bias.spice | replica diode and 4.1 kohm rppd from ibias, 1 pF MIM on VC, bitline hold |
| cells/clamp_pair.spice | matched 48u/0.45u clamps and the two 1 kohm bleeds, switched by ren |
| cells/ref_leg.spice | 550 ohm rppd and the replica row select |
| cells/mirror.spice | gate-and-well-tied 100u/0.45u mirror pair and the X-to-VG equaliser |
| cells/strongarm.spice | PMOS-input StrongARM with its pair in the VG well, and the equaliser enable |
| cells/sr_latch.spice | NOR latch, cleared while ren is low, and the dout buffer |
| cells/sense_core.spice, cells/otter_fuse.spice | the levels above, which the decks include |
| rtl/otter_fuse_seq.sv | the read sequencer |
| benches/sequencer_cosim.spice | the sequencer in Icarus through d_cosim, behind kit stdcell drivers |
| synth/ | Yosys synthesis on sg13g2_stdcell and the converter to a transistor netlist of kit cells |

## Results

Every figure below comes from the schematic (no layout is drawn yet) in one `signoff run` of
signoff/otter_fuse.toml, the one that `make check` makes, on a fresh clone. The mismatch rows
use 200 fixed-seed samples at each temperature.

| row | limit | figure | where |
|---|---|---|---|
| pattern read, typical (read_typical) | 0 misreads | 0 | tt |
| pattern read, every corner (read_pattern) | 0 misreads | 0 at each corner | tt, slow, fast, sf, fs |
| access time, read-enable edge to dout | at most 20 ns | 14.44 ns | slow, 0.9 V, -40 C |
| misreads over mismatch (mismatch_reads) | 0 | 0 in 400 samples | slow, -40 C and 105 C |
| offset sigma, share of Iref | at most 6% | 1.77% (-40 C), 1.47% (105 C) | slow |
| selected-fuse voltage | at most 0.1 V | 0.0895 V (open fuse) | fast, 1.32 V, 105 C |
| forward junction current | at most 2 uA | 0.067 uA | fast, 1.32 V, 105 C |
| supply current at 50 MHz, all fuses at 300 ohm | at most 560 uA | 374 uA | tt, 1.2 V, 27 C |
| unknown outputs after reset (Icarus) | 0 | 0 | RTL |
| mirror VSG (own row) | at most 0.50 V | 0.443 V | slow, 0.9 V, -40 C |
| junction current when hot (own row) | at most 2 uA | 0.171 uA | slow, 0.9 V, 105 C |
| 0.8 V misreads (stretch) | 0 | 0 in 400 samples | slow |
| 800 ohm programmed limit (stretch) | 0 | 0 in 400 samples | slow |

Not measured yet, and listed in signoff/pending: the model's agreement with the transistors,
the sequencer's bench around the model, and the OpenROAD flow's violations and slacks.

Notes on the figures:
- The trip sits near 600 ohm at slow, not at 550 ohm, because the reference is rppd at its wcs
  corner while the bench fuses are ideal resistors. The mean offset is about -4% there, and the
  widest trip of the 400 samples is 714 ohm, 11% short of the 800 ohm stretch limit.
- The access time is the strobe half a period after the wordline plus about 4 ns of decision.
- The supply current is above the plan's 360 uA budget, though within the limit. In the
  operating point at tt the reference and the column each carry about 135 uA, the bleeds
  included, which leaves about 90 uA for the sequencer and its drivers.
- doc/plots/access_slow.png shows the ten reads of the access bench at slow, and
  doc/plots/offset_slow.png the offset of the `make mc N=200` samples. Both are made by
  `python3 -m otter_fuse.plots` from those runs.

## Commands

| command | what it does |
|---|---|
| `make check` | the test command: builds everything, runs pytest and the logic benches, then `signoff run` and prints signoff/pending |
| `make tables` | gm/ID, fT, delay and junction tables of sg13_lv NMOS, PMOS and gate-well-tied PMOS at tt and ss (doc/tables.md) |
| `make size` | first-cut sizes for 0.9 V at the slow corner from those tables |
| `make sim CORNER=slow VDD=0.9 T=-40` | reads 0xA5C3 and its complement through the whole circuit and prints q and the misreads (typical corner by default) |
| `make mc N=200` | fixed-seed mismatch on the sense core at slow, -40 C and 105 C, with misreads and offset sigma |
| `make access CORNER=slow`, `make supply` | the access and supply benches while designing |
| `make layout`, `make model`, `make threshold`, `make gates` | not built yet; each stops with an error and stands in signoff/pending |

The sign-off is `signoff`, a tool the project needs beside the EDA tools and the PDK. It runs
the benches at the corners of the limits file and holds each figure to its row. Only its last
line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Run time

Each bench was timed once at one corner, as one ngspice thread, and compared with the plan's
target. The whole of `.ci/run` took 13 min 49 s of wall time (69 CPU minutes) on 8 cores.

| bench | runs in CI | CPU each, measured | target |
|---|---|---|---|
| read | 5 corners | 86 s at tt, 87 s at slow | 3 min |
| access | 5, plus 1 for the fault | 31 s at slow | 1 min |
| mc | 800 samples | 3.5 s a sample | 5 s |
| supply | 1 | 139 s at tt | 8 min |
| reset | 1 | under 1 s | |
| pytest | | 248 s, most of it one transistor run of the synthesised sequencer | |

The mc bench uses strobes made by PWL sources through kit buffers on the sequencer's timing.
The co-simulation alone cost 17 to 20 s for 550 ns in a run of the sequencer by itself, about as
much again as an mc sample. The access, read and supply benches run the sequencer itself.
