# Run time of earlier work

Each part below was written for the commit that it names, when that commit's README held it,
and it is kept here as it stood. The pairs are runs of the whole of `.ci/run` beside b596600 at
the same time on one machine, as the README's Run time describes.

## The work up to 454b078

For this commit the whole of `.ci/run` was run on fresh clones beside b596600 at the same time
on one machine, each held to four cores (taskset -c 0-3 and 4-7, the sides taken in turn), with
an empty HOME, CI=true, no standard input and a read-only copy of the shared folder beside
each. The copy beside b596600 leaves out the five column cells' limits files that joined the
locked set after it, because with them b596600's lock check fails and its make check stops
after its first configuration. Every run ended with rc 0: SIGNOFF PASS on otter_fuse_array,
sense_core and each cell configuration and SIGNOFF OPEN on otter_fuse (margin_300) for this
work, and SIGNOFF OPEN on its array configuration for b596600, as at its commit. Every planted
fault was caught (2 of 2 on the array, 1 of 1 on the core, the bit column and the column select,
5 of 5 on the 16-fuse IP).

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| 7297ff2, the strobe launched by flops and the row reads_after_open, with no saving | 0-3 | 09:20 | 46 min 57 s | 149.5 min | 1.128 times (149.5 / 132.5) |
| b596600 | 4-7 | 09:20 | 37 min 12 s | 132.5 min | |
| 1ea852a, 7297ff2 with the savings below, and row 2's driver out of the 0.8 V runs too | 4-7 | 10:25 | 38 min 35 s | 123.3 min | 1.102 times (123.3 / 111.9) |
| b596600 | 0-3 | 10:25 | 32 min 01 s | 111.9 min | |
| 6982c81, the savings without row 2's driver out of the 0.8 V runs, the code of this commit but for comments | 0-3 | 11:41 | 48 min 13 s | 154.9 min | 1.124 times (154.9 / 137.8) |
| b596600 | 4-7 | 11:41 | 38 min 48 s | 137.8 min | |
| 19cbcbc, 6982c81 with its documents and the strobe's comments, a fresh clone of main | 4-7 | 12:35 | 46 min 30 s | 150.7 min | 1.143 times (150.7 / 131.8) |
| b596600 | 0-3 | 12:35 | 38 min 09 s | 131.8 min | |
| 19cbcbc, a fresh clone of main | 0-3 | 13:26 | 47 min 16 s | 152.3 min | 1.011 times ae2e360 beside it (152.3 / 150.7) |
| ae2e360, the commit before this work | 4-7 | 13:26 | 46 min 43 s | 150.7 min | |

The machine was slower in these pairs than in those of the work before (b596600 took 65 to 90
CPU minutes there and 112 to 138 here), and in each pair b596600 ended several minutes before
this work, whose last minutes then ran on a quieter machine. The last pair sets this work beside
ae2e360, the commit before it, which runs the same configurations: 1.011 times, inside the
noise of one pair, so the pairs over 1.1 against b596600 are those of the code before as well. reads_after_open adds 200 runs of
the mc deck, about 260 s of CPU, and the savings below pay for all but about 20 s of it, bench
by bench, each timed on this machine with paired runs, one core a run (the median of the
pairs' ratios):

| bench | runs in CI | before | after | how | CPU time of CI |
|---|---|---|---|---|---|
| mc, reads_after_open (new) | 200 | | 1.15 s a run, and about 0.15 s of signoff and the post | two reads, without row 2's driver | about +260 s |
| mc, a run of two reads | 200 | with row 2's driver, 1.30 s | 1.15 s (0.905 times, 8 pairs) | row 2's driver left out, as the run never raises row 2 | counted above |
| supply | 1 | every cell, 212.4 s | 64.0 s (0.300 times, 3 pairs) | the sequencer's window view (build/synth/otter_fuse_seq_supply.spice) in place of every cell on transistors, 441.7 uA against 444.5 uA | about -148 s |
| pytest on four workers | 1 | 345.6 s | 254.2 s (0.750 times, 3 pairs) | a post given its folder in SIGNOFF_DIR runs in the pytest process; a post given it as an argument keeps a process of its own | about -91 s |

The 0.8 V runs keep row 2's driver: without it one of their 400 samples stopped on a slow
decision (doc/failures.rst, Row 2's driver out of the 0.8 V samples), which the pair of 1ea852a
ran with.

## The work up to 9b99abe

For this commit the whole of `.ci/run` was run on fresh clones beside b596600 at the same time
on one machine, each held to four cores (taskset -c 0-3 and 4-7, the sides taken in turn), with
an empty HOME, CI=true, no standard input and a read-only copy of the shared folder beside
each. The copy beside b596600 leaves out the five column cells' limits files that joined the
locked set after it, because with them b596600's lock check fails and its make check stops
after its first configuration. Every run ended with rc 0: SIGNOFF PASS on otter_fuse_array,
sense_core and each cell configuration and SIGNOFF OPEN on otter_fuse (margin_300) for this
work, and SIGNOFF OPEN on its array configuration for b596600, as at its commit.

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| 88b05ab, the array on the drawn cells and the 16-fuse IP on the drawn switch, three cell configurations in CI | 0-3 | 19:28 | 24 min 33 s | 73.8 min | 1.065 times (73.8 / 69.3) |
| b596600 | 4-7 | 19:28 | 20 min 24 s | 69.3 min | |
| 8c3be6f, 88b05ab with the header output's and the column program cell's configurations in CI | 4-7 | 19:55 | 25 min 01 s | 78.6 min | 1.184 times (78.6 / 66.4) |
| b596600 | 0-3 | 19:55 | 18 min 41 s | 66.4 min | |
| ad2a556, those two configurations in make program-cells again (this code) | 4-7 | 20:24 | 29 min 00 s | 91.0 min | 1.012 times (91.0 / 89.9) |
| b596600 | 0-3 | 20:24 | 25 min 02 s | 89.9 min | |
| 5e079d3, ad2a556 with its documents and records, from a fresh clone of main on all eight cores | all | 21:03 | 14 min 05 s | 70.5 min | no b596600 run beside it |
| 9b99abe, 5e079d3 with its README | 0-3 | 21:21 | 23 min 22 s | 73.6 min | 1.131 times (73.6 / 65.1) |
| b596600 | 4-7 | 21:21 | 18 min 19 s | 65.1 min | |

In each of these runs pytest passed every case (1205 for 88b05ab, ad2a556, 5e079d3 and
9b99abe, 1200 for 8c3be6f) and every planted fault was caught (2 of 2 on the array, 1 of 1 on the core, the bit
column and the column select, 5 of 5 on the 16-fuse IP). b596600 alone took 69.3, 66.4, 89.9 and 65.1
minutes in four runs within two hours, and the same code of this work came to 1.012 and 1.131
times b596600 in two pairs, so one pair can differ from the next by several percent. The pair
of 9b99abe is over the 1.1 that CI allows. With the header
output's and the column program cell's configurations CI came to 1.184 times b596600 in its
pair, over the 1.1 that it allows, and they run in make program-cells. The array on the drawn
cells costs CPU time of its own: timed against the decks before it with signoff sim, pair by
pair on this machine, an array_read run took 1.18 times as long, an array_program run 1.05 times
and an array_mc sample 1.09 times (3 pairs each, with the switch's first drawing), from 3% more
circuit equations and 4% more iterations in array_read. Nothing else was saved for them, and
the pairs above are the measure that CI's budget is held to.

The pairs of the work before this commit, made the same way:

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| c64719d, the sequencer's buffers as sources and all five cell configurations in CI | 0-3 | 13:57 | 20 min 40 s | 65.0 min | 1.109 times (65.0 / 58.6) |
| b596600 | 4-7 | 13:57 | 16 min 40 s | 58.6 min | |
| facd36f, the header output's and the column program cell's configurations out of CI | 4-7 | 14:27 | 20 min 29 s | 65.5 min | 1.095 times (65.5 / 59.8) |
| b596600 | 0-3 | 14:27 | 17 min 02 s | 59.8 min | |
| 0e6b1a8, facd36f's code with its records and documents | 0-3 | 15:53 | 24 min 33 s | 77.1 min | 1.095 times (77.1 / 70.4) |
| b596600 | 4-7 | 15:53 | 20 min 07 s | 70.4 min | |
| 7717caf, 0e6b1a8 with the third pair in its documents, from a fresh clone of main on all eight cores | all | 16:22 | 15 min 43 s | 78.4 min | no b596600 run beside it |
| bc6eb11, the sources' fitted delays in one include file (the same decks), from a fresh clone of main on all eight cores | all | 16:43 | 17 min 21 s | 89.6 min | no b596600 run beside it; the machine at its slowest of the day |

The machine ran slower in the third pair, for both sides alike. The run on all eight cores ended
with rc 0, 1186 pytest cases passed and the same verdicts, and its planted faults were caught
(2 of 2, 1 of 1, 1 of 1 for the bit column and 5 of 5).

With all five configurations CI came to 1.109 times b596600, over the 1.1 that it allows, so
the header output's and the column program cell's configurations run in make program-cells
(doc/program_cells.rst, about 1.2 CPU minutes) and CI keeps the other three. Timed on this
machine, each against the deck before it:

| run | before | after | how |
|---|---|---|---|
| an mc sample at slow, 0.9 V, -40 C | 20.05 s for 15 samples | 17.16 s (0.856 times) | sae and the wordlines from sources through their buffers' output impedance (benches/strobes.spice), one core, the samples taken in turn |
| an mc sample at slow, 0.8 V, 105 C | 9.66 s for 10 samples | 8.06 s (0.834 times) | as above |
| an array_mc sample at slow, -40 C | 22.54 s for 10 samples | 19.64 s (0.871 times) | sae and the column selects from sources |
| the core bench, five corners | | | the same sources through benches/strobes.spice; misreads 0 and the access times within 50 ps |
| signoff/column_switch.toml, whole (new) | 51.1 s | 39.1 s | four reads in place of five, the sequencer's outputs as sources and a program phase of 150 ns in place of 240 ns |
| the bit column's bench, five corners (new) | about 30 s | 16.3 s | sae and its two rows from sources |
| signoff/bit_column.toml and column_select.toml, whole (new) | | 40.7 s and 20.6 s | |
| pytest | 132 s | 156 s | 134 cases more, mostly for the cells' drawings, posts and merges |

The buffers' removal changes the order in which every device after them draws its mismatch,
so the mc samples are others of the same spread. On nominal devices at slow, 0.9 V the rising
row's gate stays within 20 ps of the buffered deck and the 300 ohm read's margin within 0.6 mV.
These figures moved by more than 1% of their margin from the run of 693f14a:

| figure | 693f14a | this commit | reason |
|---|---|---|---|
| margin_300, -40 C | -29.4 mV (mean 0.3, sigma 9.9) | -28.1 mV (mean 0.5, sigma 9.5) | other mismatch draws of the row drivers and the column |
| margin_800, 105 C | 38.6 mV | 38.1 mV | as above |
| low_supply_reads at 0.8 V, 105 C (stretch) | 114 of the 200 samples misread | 140 of the 200 | as above, on a read whose mean margin is -58 mV |

The pairs of the work before this commit, for 693f14a, were made the same way. Each run of
693f14a ended with rc 0, SIGNOFF PASS on
otter_fuse_array and sense_core and SIGNOFF OPEN on otter_fuse (margin_300), and each run of
b596600 with rc 0 and SIGNOFF OPEN on its array configuration, as at its commit.

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| 693f14a, the mc and array_mc strobes at 45% duty, the margin rows and the settling records | 0-3 | 10:41 | 19 min 46 s | 63.6 min | 1.10 times (63.6 / 58.0) |
| b596600 | 4-7 | 10:41 | 16 min 26 s | 58.0 min | |
| 693f14a | 4-7 | 11:02 | 20 min 30 s | 65.3 min | 1.09 times (65.3 / 59.7) |
| b596600 | 0-3 | 11:02 | 16 min 52 s | 59.7 min | |
| afc3223, 693f14a with its documents, on all eight cores | all | 11:26 | 13 min 29 s | 69.8 min | no b596600 run beside it |

No device and no run joined CI. The mc deck strobes 9 ns after each row edge and writes bf's
trace as well, array_mc strobes 9 ns after each select edge, and both posts print two margins
more. The two pairs give 1.10 and 1.09 times (1.097 and 1.094), where the three pairs of
49a2f84 below gave 1.10 to 1.11 for the same work, so CI sits at the 1.1 that it allows and
ci_cpu_budget stays in signoff/pending until a saving gives it room.

The move to 45% duty left every figure of a row that CI held before as it was in the run of
49a2f84 (the counts of mismatch_reads, programmed_800 and array_mismatch_reads stay 0, and
offset_sigma is a DC figure). These figures beside them moved; the 50% column is this commit's
mc deck run with its strobe at 10 ns (`--at high=10n`), which gives the figures that the plan's
tenth review read from CI's records of d701035:

| figure | at 50% duty | at 45% duty | reason |
|---|---|---|---|
| 300 ohm read's VG - X before its strobe, slow, -40 C (margin_300 over 200 samples) | 39.9 mV mean, 9.6 mV sigma (11.2 mV less three sigma) | 0.3 mV, 9.9 mV (-29.4 mV) | X still falls at about 80 mV a nanosecond 9 ns after the row edge |
| the same at 105 C | 76.0 mV, 8.1 mV (51.8 mV) | 61.0 mV, 8.1 mV (36.8 mV) | as at -40 C |
| 800 ohm read's X - VG before its strobe, -40 C and 105 C (margin_800) | 88.2 and 54.5 mV mean (59.7 and 30.8 mV less three sigma) | 112.7 and 62.4 mV (82.5 and 38.6 mV) | X is still coming down from the lift of the row change |
| low_supply_reads at 0.8 V, 105 C | no sample misread | 114 of the 200 samples misread the 300 ohm read | the stretch row; at 0.8 V the row is slower still |
| array_mc's least sense signal, -40 C | 55.2 mV | 44.8 mV | the strobe 9 ns after the select edge |

The pairs before those, for 49a2f84, made the same way (each run of b596600
ended with rc 0 and SIGNOFF OPEN on its array configuration, as at its commit):

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| 8419ba6, the digital bench clock and program steps of up to 2 ns | 0-3 | 04:39 | 19 min 33 s | 62.6 min | 1.10 times (62.6 / 56.8) |
| b596600 | 4-7 | 04:39 | 16 min 11 s | 56.8 min | |
| bb25568, the header's n2 given a first guess in the program benches | 4-7 | 05:10 | 19 min 26 s | 62.7 min | 1.11 times (62.7 / 56.7) |
| b596600 | 0-3 | 05:10 | 16 min 10 s | 56.7 min | |
| 49a2f84, vprog_first's steps of up to 5 ns (this code) | 0-3 | 05:39 | 20 min 06 s | 64.0 min | 1.11 times (64.0 / 57.7) |
| b596600 | 4-7 | 05:39 | 16 min 23 s | 57.7 min | |
| c2136c1, 49a2f84 with its documents, on all eight cores | all | 06:04 | 12 min 35 s | 65.7 min | no b596600 run beside it |

The run of 8419ba6 ended with rc 2: one program run, at sf, -40 C, 8 uA, 300 ohm, printed no
figure, because its operating point fell back to a transient one, after which the digital
clock never started (doc/failures.rst, Digital clock dead after a transient operating point).
bb25568 mends it, and its run, that of 49a2f84 and that of c2136c1 on all eight cores (the same
figures as 49a2f84's) ended with rc 0 and SIGNOFF PASS on all three configurations. The three pairs give 1.10 to 1.11 times, still over the 1.1 that CI allows, so
the row ci_cpu_budget stays in signoff/pending with them. The four pairs of the work before
(1.16 to 1.24 times, below) fell by about 7%:

- The co-simulated benches clock the sequencer from digital events in place of an analog pulse
  (doc/failures.rst, Bench clock). Timed pair by pair at slow against the decks before it (five
  pairs each, medians of the paired ratios), an access run took 0.92 times the CPU time, an
  array_read run 0.85 times and a program run 0.69 times, the last with its steps of up to 2 ns
  in place of 1 ns. An array_program run took 5673 time points against 6846, and a read run 4230
  against 4877.
- vprog_first takes steps of up to 5 ns, as array_vprog_first does: 1.9 s of CPU a run against
  4.7 s at tt, every figure within 0.1% of a run held to 0.2 ns.

In a fresh-clone run of 5054548 on all eight cores at 06:19, in a slower hour (72.6 CPU
minutes), with a wrapper around ngspice that wrote each run's user and system time, ngspice took
3674 s: mc 1110 s in 800 runs, array_program 390 s in 5, access 332 s in 31, program 255 s in
42, array_read 249 s in 5, array_supply_lean 230 s in 1, read 176 s in 5, array_program_mc 159 s
and program_mc 119 s in 400 each, supply 137 s in 1 and array_mc 123 s in 50; the rest of CI
(build, pytest, logic benches, posts, the flows and the models' Icarus runs) about 680 s. Of an
mc run, about a quarter is reading the kit's mismatch libraries and expanding the deck's
devices, which every run of signoff does, and the rest the transient held to 0.6 ns steps and
the DC sweep.

Tried and not kept: steps of up to 1 ns in the access bench (its read history at slow, -40 C,
8 uA fell from 14.65 to 14.17 mV, away from the 15.32 mV of steps of 10 ps), up to 1 ns in the
read bench and 5 ns in array_read (no time saved), up to 5 ns in the program bench (the least
settled current 0.003 mA further from a run held to 0.1 ns than at 2 ns), 0.5 ns in the 16-fuse
supply bench (the run took longer, 115 s against 107 s of CPU), damped trapezoidal steps with
the digital clock in the access bench (the access time 0.16 ns under a run held to 10 ps steps),
and larger steps in the model's block run (the model's decision error at slow from 1.52% to
2.19%, where 0.05 ns steps give 1.31%).

The figures that moved by more than 1% of their margin, from the fresh-clone run of 42629a9
(the decks of 2dd051e) to that of 49a2f84:

| figure | 42629a9 | 49a2f84 | share of the margin | reason |
|---|---|---|---|---|
| read_history | 14.47 mV | 14.65 mV | 3.3% | the wordlines and strobes no longer carry the analog clock's jitter; steps of 10 ps give 15.32 mV |
| model_agreement | 2.46% | 2.30% | 1.3% | the transistors' access time, as access_time (13.573 to 13.551 ns) |
| array_program_current_low | 8.516 mA | 8.494 mA | 4.3% | the least settled current is taken over the span from the interpolated entry into 2%, no longer at the first point inside it |
| array_program_settle | 117.5 ns | 115.5 ns | 1.5% | the entry into 2% is interpolated between the run's points |

The pairs of the work before this commit, made the same way (each run of that work ended with
rc 0 and SIGNOFF PASS on all three configurations):

| run | cores | started | wall time | CPU time | against b596600 beside it |
|---|---|---|---|---|---|
| 4f7b20e, with the decision step | 0-3 | 21:42 | 23 min 17 s | 74.9 min | 1.24 times |
| b596600 | 4-7 | 21:42 | 17 min 10 s | 60.5 min | |
| da16f08, the mc bench's ren at 5 ns | 4-7 | 23:38 | 22 min 34 s | 71.8 min | 1.20 times |
| b596600 | 0-3 | 23:38 | 17 min 22 s | 59.7 min | |
| e031590, damped trapezoidal steps in read and array_read | 0-3 | 00:25 | 23 min 44 s | 74.3 min | 1.16 times |
| b596600 | 4-7 | 00:25 | 19 min 03 s | 63.8 min | |
| 2dd051e, array_mc's ren at 5 ns | 4-7 | 01:10 | 22 min 24 s | 72.0 min | 1.19 times |
| b596600 | 0-3 | 01:10 | 17 min 15 s | 60.4 min | |
| e7525d1, 4f7b20e with its documents, on all eight cores | all | 22:09 | 13 min 59 s | 74.7 min | no b596600 run beside it |

7cc73b2, the commit before the decision step, was measured against b596600 the
same way at 80.4 and 74.0 CPU minutes, 1.09 times. The decision step's costs, timed pair by pair
against the same decks without it (ten paired runs each, medians): an mc sample took 1.13 times
as long at 0.9 V and 1.08 times at 0.8 V, and an access run 1.06 times; the run of array_program
at slow with VDD at 1.32 V adds one program run to the array's four. The savings of that work,
each timed pair by pair at slow against the deck before it, with no figure moved: an mc sample
with ren at 5 ns took 0.90 times as long, a read run under damped trapezoidal steps 0.74 times,
an array_read run 0.71 times and an array_mc sample with ren at 5 ns 0.95 times. In a fresh-clone
run of ca0ce41 on all eight cores at 23:13 (77.3 CPU minutes), with a wrapper around ngspice
that wrote each run's user and system time, the benches that these savings touch took 968 s
(mc), 261 s (read), 443 s (array_read) and 147 s (array_mc) of 3986 s of ngspice, so
the savings come to about 6% of CI's CPU time, less than the spread of the four pairs
(1.16 to 1.24). The same steps in the program, supply and array_program benches moved their
analog figures and were dropped (doc/failures.rst, Savings after the decision step).

The figures that the decision step moved by more than 1% of their margin, from the run of
1ff0fb7 to that of 4f7b20e:

| figure | 1ff0fb7 | 4f7b20e | share of the margin | reason |
|---|---|---|---|---|
| access_time, access_time_vprog | 13.39 ns, 13.40 ns | 13.57 ns, 13.57 ns | 2.8% | the StrongARM's regeneration and the latch's flip are taken on shorter steps; the same access run at slow, -40 C, 10 uA held to steps of 0.05 ns gave 13.61 ns, against 13.57 ns with the decision step and 13.39 ns without it |
| array_access_time | 13.41 ns | 13.53 ns | 1.9% | as access_time |
| read_history | 14.3 mV | 14.5 mV | 2.9% | each decision's kickback into X is integrated on shorter steps; at 10 uA the run held to 0.05 ns gave 13.4 mV, the decision step 11.5 mV and the old steps 12.2 mV, so the figure moves by about 1 mV with the step control either way |
| fuse_voltage_bias | 0.0867 V | 0.0865 V | 1.5% | the strobe's kick on the bitline, on shorter steps |
| model_agreement | 2.65% at sf | 2.46% at slow | 1.5% | the transistors' access time moved, as access_time, and so did the block runs that the model is fitted to |
| model_decision | 5.40% | 2.99% | 19.5% | the transistors' decision time is taken on shorter steps, and the model's decision law is fitted to block runs that hold the decision step too |
| array_model_agreement | 2.67% at sf | 2.54% at slow | 1.1% | as model_agreement |

The runs below come from the work before this commit. They were made one after another, on a
fresh clone of each commit with an empty HOME, CI=true and a read-only copy of the shared folder
beside it, as the runs' own last lines print them:

| run | started | wall time | CPU time | against the b596600 run beside it |
|---|---|---|---|---|
| 0306d89, the three configurations at once in two lanes on every core | 11:45 | 15 min 30 s | 108.1 min | 1.04 times |
| b596600 | 12:00 | 15 min 53 s | 103.7 min | |
| 90547ec, the configurations one after another, the array's first | 12:23 | 16 min 32 s | 94.3 min | 0.91 times the b596600 run of 12:00 |
| 9937717 | 13:42 | 18 min 07 s | 119.7 min | |
| 1ff0fb7 (the figures before this commit) | 14:01 | 21 min 41 s | 121.4 min | 1.12 times |
| b596600 | 14:22 | 16 min 53 s | 108.0 min | |
| 1ff0fb7 again | 14:39 | 20 min 26 s | 110.8 min | 1.03 times the b596600 run of 14:22, 0.96 times that of 15:00 |
| b596600 | 15:00 | 17 min 48 s | 115.5 min | |
| b74b19d, 1ff0fb7 with these tables, from a clone of main | 15:21 | 19 min 01 s | 101.3 min | 0.88 times the b596600 run of 15:00, 0.96 times that of 15:40 |
| b596600 | 15:40 | 16 min 18 s | 105.2 min | |

CI allows 1.1 times the CPU time of b596600 run the same way on the same machine, the work
before this commit aimed at 1.0 times and at 0.9 as its design target, and CI aims at 30 minutes
on 8 cores. The machine's
speed moved by up to two times within the hour: the same array_read deck took a median of
60.4 s of CPU a run at 12:27 and 124.1 s at 14:02, and the array_read deck of b596600 147.7 s at
12:13 and 214.3 s at 14:33, so one pair of runs can differ from the next by more than the margin
that it is judged on. The runs of 90547ec, 1ff0fb7 and b74b19d differ only in documents and records, so the same code
made 0.91, 1.12, 1.03, 0.96, 0.88 and 0.96 times the b596600 runs beside it.

The table below gives each bench's CPU time in three of those runs: the sum over its runs of
each ngspice process's user and system time, taken by a wrapper around ngspice on PATH that wrote them
beside each run folder (the runs of b596600 were made without it). The last column is the
deck against its earlier version, timed pair by pair with farm-bench on this machine as the
median of its paired runs. Returning runs are marked new.

| bench | configuration | runs | 9937717 at 13:42 | 90547ec at 12:23 | 1ff0fb7 at 14:01 | deck against its earlier version |
|---|---|---|---|---|---|---|
| mc | otter_fuse | 800 | 1725 s | 1530 s | 1697 s | 0.885 |
| array_read | otter_fuse_array | 5 | 705 s | 302 s | 623 s | 0.912, and 0.934 over its first 240 ns for the reduced sequencer view |
| array_program | otter_fuse_array | 4 (3 in 9937717) | 568 s | 248 s | 590 s | 0.663 |
| access | otter_fuse | 31 | 615 s | 534 s | 578 s | 0.75 |
| program | otter_fuse | 42 | 720 s | 686 s | 500 s | 0.80 |
| read | otter_fuse | 5 | 403 s | 313 s | 421 s | unchanged |
| array_supply_lean (new) | otter_fuse_array | 1 | not in CI | 182 s | 315 s | a new deck; in one run each, 307 s on the reduced array against 448 s on the whole one |
| array_program_mc (new) | otter_fuse_array | 400 | not in CI | 129 s | 259 s | 0.918 |
| array_mc | otter_fuse_array | 50 | 250 s | 110 s | 216 s | 0.928 |
| supply | otter_fuse | 1 | 191 s | 190 s | 208 s | 0.95 |
| program_mc | otter_fuse | 400 | 211 s | 229 s | 182 s | unchanged |
| model | otter_fuse | 15 | 147 s | 141 s | 150 s | 0.839 |
| array_access | otter_fuse_array | 11 | 171 s | 46 s | 100 s | 0.530 |
| array_model | otter_fuse_array | 25 | 117 s | 53 s | 99 s | 0.881 |
| array_program_reset (new) | otter_fuse_array | 2 | not in CI | 28 s | 65 s | 0.594 |
| array_vprog_first (new) | otter_fuse_array | 5 | not in CI | 26 s | 55 s | 0.293 |
| vprog_first | otter_fuse | 5 | 95 s | 55 s | 37 s | 0.583 |
| core | sense_core | 5 | 36 s | 19 s | 36 s | unchanged |
| access, faults | otter_fuse | 3 | 60 s | 62 s | 36 s | 0.75 |
| array_access, faults | otter_fuse_array | 5 | 65 s | 21 s | 32 s | 0.530 |
| program_reset | otter_fuse | 2 | 33 s | 23 s | 16 s | 0.556 |
| model_dc | otter_fuse | 5 | 6 s | 5 s | 5 s | unchanged |
| model_dc, faults | otter_fuse | 5 | 6 s | 6 s | 4 s | unchanged |
| every ngspice run | | | 6122 s | 4937 s | 6222 s | |

The returning runs (array_program_mc, array_program_reset, array_vprog_first, array_supply_lean
and the slow run of array_program, counted at that deck's median) took 842 s of CPU in the run
of 1ff0fb7 at 14:01, and the benches that were made leaner took 594 s less than in the run of
9937717 before it, so the ngspice runs took 6222 s against 6122 s. The rest of CI (build, pytest, logic benches, posts, the flows and the
models' Icarus runs) took about 1060 s in both. In the run of 90547ec, in a faster hour, the
returning runs took 427 s and every ngspice run 4937 s.

Every figure that a leaner deck touches was compared with the CI run of 9937717 (the README of
that commit). These moved by more than 1% of their margin:

| figure | 9937717 | this commit | share of the margin | reason |
|---|---|---|---|---|
| offset_sigma, -40 C; 105 C | 3.25%; 2.56% | 2.93%; 2.33% | 11%; 7% | the mc deck places the core first, so every sample draws its mismatch in another order (doc/failures.rst) |
| program_entry_reverse_current | 0.079 mA | 0.081 mA | 9% | the program deck's idle rows in one driver and its shorter window |
| model_decision | 5.63% | 5.40% | 2.5% | the access deck's header read state and lumped idle rows move the transistors' decision time |
| array_fuse_voltage_hot | 0.0830 V | 0.0835 V | 3% | the revised column select and the idle selects' gates on one held node |
| array_program_current_low | 8.50 mA | 8.52 mA | 2.7% | steps of up to 5 ns move the settled window by up to a step |
| array_access_time | 13.31 ns | 13.41 ns | 1.5% | the revised select turns on later (not a saving) |

The longer records are make targets: the mismatch runs on unused seeds (make mc-seeds, about
99 CPU minutes), the whole array's walk (make array-walk, about 26 minutes of one core a run,
four runs), the full-length programs (make program, make array-program), the
200-sample array_mc runs (make array-mc), the whole array's supply on the whole view (make
array-supply, about 24 CPU minutes), the reduced array against the whole one (make
array-compare), the offset on both core netlists (make offset-netlists), the 16-fuse read's
row change on nominal devices (make read-lift, four runs) and where its 300 ohm read flips
(make read-flip, about 40 runs).
