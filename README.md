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
 vdd ──┬───────────────────┬───────────────────────────────────────┐
      M1 ═══ VG ═══ M2     │                         StrongARM ── SR latch ── dout
  (gate = well = VG)       X ──────────── inp          inn = VG, clk = sae       │
       │ VG   eq ╪ (X to VG)│                                                     ▼
      Mcr ── VC ── Mcc     │        VC ◄── 1 kohm ── diode + 4.1 kohm ◄── ibias  sequencer
       │ blr        │ bl                                                ├─► wl[15:0], ren, sae
   550 ohm  Rb  Rb  fuse k                                              └─► q[15:0], done
       │             │
   replica select   select k ◄── wl[k]      (15 unselected rows hang on bl)
 vss ──┴─────────────┴────────────────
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

RESULTS_TABLE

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

BENCH_TIMES
