otter-fuse datasheet
====================

otter-fuse reads one column of 16 eFuses into a shadow register at power-up. It serves the
boot configuration and key store of an SoC on IHP SG13G2, built from lv devices and the
sg13g2_stdcell library. It reads with zero misreads from 1.32 V down to 0.9 V, from -40 C to
105 C, over process corners and mismatch, with an unprogrammed fuse at up to 300 ohm and a
programmed one at 1 kohm or more.

The sense is current-mode. A source-follower clamp holds the selected fuse near 38 mV at the
trip. A PMOS mirror copies the current of a 550 ohm reference leg onto the column's clamp
drain X, and a StrongARM compares X with the mirror's gate VG at the strobe. The mirror PMOS
have gate and n-well tied, so their source-well junction is forward-biased by VSG. This lowers
the magnitude of VT by about 75 mV and keeps the mirror in moderate inversion at 0.9 V and
slow, -40 C, where a plain-well mirror of the same size needs 0.51 V of VSG against 0.43 V.

Block diagram
-------------

::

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
    sequencer: clk, rst_n, prog, addr in; ren, sae, vsel, pulse, wl[15:0] to the analog blocks;
    q[15:0], done out

The sequencer (rtl/otter_fuse_seq.sv, with the reset synchroniser, program sequence and gates
of rtl/otter_fuse_program.sv, otter_fuse_strobe.sv and otter_fuse_clock_gate.sv) synchronises
the release of rst_n, walks the rows with
registered one-hot wordlines, strobes sae on the falling edge through a clock gate, and holds
the word in the shadow register. Before the walk it runs the program sequence when prog is high.
The sense core, with the reference leg's replicas Mir and Mbr, is drawn and extracted
(doc/plots/layout.png), 193.9 um by 24.3 um, and the column isolation Mi joins its bitline bl to
the column's fuse line bf. The column is 16 bench-model
fuse resistors on 200u/0.45u hv bit devices, each driven by a row driver from the wordline
supply vwl, which wl_supply makes from VDD in a read and from vprog in program. The program
header drives bf from vprog. The column, the row drivers, wl_supply and the header are
schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.9 V to 1.32 V
   * - vprog
     - supply
     - 3.0 V to 3.6 V to program; 0 V, or 3.0 V to 3.6 V, while reading; either supply may
       come up first
   * - clk
     - input
     - 50 MHz, 45 to 55% duty; a slower clock reads correctly with a longer access time
   * - rst_n
     - input
     - active low, asserted asynchronously, released through two flops; its release starts
       the walk. When it ends a program sequence it must stay low for at least 100 ns, so
       that vwl is back at VDD before the walk
   * - prog, addr[3:0]
     - input
     - static around the release of rst_n, which samples them; prog high programs row addr,
       then reads
   * - ibias
     - input
     - 10 uA within 20% into the pin, valid at least 100 ns before rst_n is released; the
       first reads after a later ibias can misread (doc/threshold.rst)
   * - q[15:0]
     - output
     - shadow register, zero from reset until done rises
   * - done
     - output
     - high once all 16 rows are read; the read path is then off and draws only ibias

Timing
------

Cycles count rising edges of clk from the synchronised release of rst_n.

.. list-table::
   :header-rows: 1

   * - Event
     - Cycle
     - At 50 MHz
   * - ren rises, no row selected, bitline held by the bleed
     - 2
     - 40 ns
   * - wl[k] high for one cycle
     - 3 + k
     - 60 ns + 20 ns k
   * - sae high in the second half of each row's cycle
     - 3 + k, falling edge
     - 10 ns after wl[k]
   * - dout valid after the clock edge that launches wl[k] (access time)
     - 3 + k
     - at most 14.2 ns (slow, 0.9 V, -40 C, extracted core, ibias 8 to 12 uA)
   * - done rises and q holds the word
     - 19
     - 380 ns

Programming
-----------

With prog high at the release of rst_n the sequencer keeps ren low, switches vwl to vprog at
cycle 2 with every row low, raises the addressed row VWL_CYCLES (8) cycles later, and drives the
pulse for PROG_CYCLES (250) cycles from the next one. The row falls one cycle after the pulse,
vwl returns to VDD one cycle later, and the walk starts VWL_CYCLES cycles after that, at cycle
271, with done at cycle 288 (5.76 us at 50 MHz). The header is never on while ren is high,
while no row or two rows are selected, or while vwl is not at vprog, and a reset ends the pulse
at once. Every device that can see vprog is hv, or sees at most VDD: the figures below hold the
largest voltage between any two terminals of every lv and every hv device in the column, the row
drivers, wl_supply, the header and Mi over each whole run.

The program current is about 1050 times ibias. The header takes ibias in program through its
own reference, whose area holds the current to under 1% a sigma of mismatch. Back from a program,
or after a reset during the pulse, vwl is drained before the VDD switch turns on, and into
program the vprog switch turns on only once the VDD switch is off, so no current flows from
vprog into VDD. After a reset that ends a program sequence, rst_n must stay low for at least
100 ns, so that vwl is back at VDD before the walk.

The program rows run the whole circuit with the sense core extracted, at every corner, -40 C
and 105 C, ibias at 8 and 12 uA and a fuse of 100 or 300 ohm before it opens, 40 runs of the
program bench with a 10-cycle pulse (rows 4 to 15, which it never raises, in one row driver of
m = 12; the full-length program keeps all 16), and the program_mc bench runs the header with the
sense core's clamp bias and column switch and the fuse column, with row 1's fuse as the bench
fuse, over 200 fixed-seed samples at each end of the window (`signoff run
signoff/otter_fuse.toml` in the CI run named in the README). The full-length program of 250
cycles is recorded in doc/program.rst.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Max
   * - program current after the header settles
     - 8 to 16 mA
     - 8.38 mA (slow, -40 C, 8 uA, 300 ohm)
     - 14.22 mA (fast, -40 C, 12 uA, 100 ohm)
   * - program current over mismatch, every sample
     - 8 to 16 mA
     - 8.26 mA (slow, -40 C, 8 uA, 300 ohm)
     - 14.18 mA (fast, 105 C, 12 uA, 100 ohm)
   * - mean current of the most loaded unselected fuse
     - at most 10 uA
     -
     - 0.069 uA
   * - largest voltage across two terminals of an lv device
     - at most 1.45 V
     -
     - 1.351 V (fast, 105 C)
   * - largest voltage across two terminals of an hv device
     - at most 3.96 V
     -
     - 3.732 V (fast, -40 C, vprog 3.6 V)
   * - misreads of the programmed row and its neighbours
     - 0
     -
     - 0
   * - current into VDD entering program, peak and charge
     - at most 0.1 mA, 1 pC
     -
     - 0.079 mA, 0.0093 pC (fast, -40 C, 8 uA, 100 ohm)
   * - current into VDD after a reset in the pulse, peak and charge
     - at most 0.1 mA, 1 pC
     -
     - 0 mA, 0 pC (fast and sf)
   * - vwl within 5% of VDD ahead of the walk's first row, vprog 3.6 V
     - at least 0 ns
     - 73.7 ns (slow)
     -
   * - largest fuse current, vprog to 3.6 V with VDD at 0, then VDD
     - at most 10 uA
     -
     - 2.33 uA (tt)
   * - largest voltage across an hv device in that run
     - at most 3.96 V
     -
     - 3.602 V (slow)

A program started right after power-up begins with the header's reference gates partly
charged, because they follow ibias through 200 kohm only while the IP is idle. The gates hold
about 12 pF, which ibias charges in about 500 ns, a tenth of the 5 us pulse. The program bench
starts from an operating point, so no bench runs that case.

Electrical characteristics
--------------------------

The tables of this section and the model's parameters below were generated by `make datasheet`
at commit 7d54504, before the programming path, and were not generated again for it. The
README's results table gives this commit's figures of every row.

The table below is generated from one run of every bench of the whole circuit at every
corner, on the extracted sense core (`make datasheet`). The corners are tt (1.2 V, 27 C),
slow (ss, 0.9 V, -40 C, wcs resistors and capacitors), fast (ff, 1.32 V, 105 C, bcs), and sf
and fs (0.9 V, -40 C). Rows with ibias or temperature settings read the access bench at -40 C
and 105 C with ibias at 8 and 12 uA as well, and the mismatch rows use 200 fixed-seed samples
at slow at each temperature. Typ is the tt corner at 27 C and 10 uA. Every figure comes from
the extracted core in transistor benches, apart from the two rows of the model, which runs in
Icarus with parameters taken from block runs of the same extracted core at the same corner.

.. include:: characteristics.rst

Notes on the figures:

- The access time is half a clock period from the clock edge to the strobe plus the decision
  of the StrongARM and SR latch, so it follows the clock.
- The trip sits near 600 ohm at slow rather than 550 ohm, because the reference rppd is at its
  wcs corner while the bench fuses are ideal resistors.
- The junction current is the well current of every gate-and-well-tied PMOS, averaged over
  eight reads. It is a few nA when cold and grows about tenfold every 40 C.
- ngspice devices make no noise in a transient, so the misread counts hold for mismatch and
  not for noise.

Curves
------

.. figure:: plots/access_slow.png

   Ten reads of the access bench at slow, 0.9 V, -40 C on the extracted core: 1 kohm, 300 ohm,
   800 ohm, open, 800 ohm, 10 kohm, open, 300 ohm, 1 kohm and 300 ohm.

.. figure:: plots/offset_slow.png

   Input-referred offset of the 200 mismatch samples at slow, 0.9 V, at -40 C and 105 C,
   extracted core.

.. figure:: plots/threshold.png

   Trip resistance over corners, temperature and ibias, extracted core (`make threshold`,
   doc/threshold.rst).

.. figure:: plots/junction.png

   Well current of the body-tied PMOS against temperature at slow and fast with ibias at 8,
   10 and 12 uA, from access runs of the extracted core. Below about 20 C the average over
   eight reads is at its resolution of about 1 nA.

.. figure:: plots/layout.png

   The drawn sense core (`make layout-plot`).

Trip resistance
---------------

`make threshold` bisects the fuse resistance at which a read flips, on the extracted core
with nominal devices, at every corner, -40 C and 105 C, and ibias at 8, 10 and 12 uA
(doc/threshold.rst). With ibias on in the operating point the trip lies between 482.9 ohm
(fast, 105 C, 8 uA) and 618.9 ohm (slow, -40 C, 8 uA), and every read at 300 ohm, 1 kohm and
open stayed right. A read after an open fuse trips 2 to 21 ohm lower than one after 300 ohm.
With ibias stepping on only 20 ns before the first wordline, which the ports do not allow,
the second read after it misread 1 kohm (tt, -40 C, 8 uA), found no trip up to 1 Mohm (slow
and sf, -40 C, 8 uA) or was left undecided (slow, -40 C, 10 uA). The fourth read trips within
12.3 ohm of the on-time value.

The mismatch runs give the spread: at slow the trip is 604 ohm on average with a three-sigma
range of 491 to 717 ohm at -40 C, and 620 ohm (523 to 718 ohm) at 105 C.

Real-number model
-----------------

model/otter_fuse_model.sv models the sense core and the column for the sequencer's benches.
The clamp holds the bitline at VBL when the column draws the trip current and falls by RCL
for every ampere more, so the column current is Icol = G V0 / (1 + G RCL), with G the sum of
1/(Rfuse + RSEL) over the selected rows plus 1/RB, and V0 = VBL + RCL (IREF - IJ). X - VG
relaxes with the time constant RX CX towards (IREF - IJ - Icol) RX, so it starts as the ramp
(IREF - IJ - Icol) t / CX, and it stops at the bitline below and at VDD above. The well
current IJ enters VG and shifts the trip. At the strobe the StrongARM decides on dV = X - VG
after ``T0 + TAU ln(VDD / |dV|)``, with its own T0 and TAU for each sign, because with X above VG
the input on X starves its own side and inn alone charges the output. The SR latch adds
TSR_SET or TSR_RESET.

`make model` takes every parameter from three block runs of the extracted core and the bench
column at the corner that signoff gives it:

- A DC sweep of one fuse from 100 ohm to 2 kohm with ren and its wordline high. The trip is
  where X equals VG, and VBL, VG, RSEL and IJ are read there. RCL and RX are the slopes of the
  bitline and of X - VG against the column current from 0.55 to 1.8 times the trip.
- A small-signal run at the trip, where a current drawn from the bitline reaches X through the
  clamp. The -3 dB point of X gives RX CX.
- A transient of eight reads on either side of the trip (the fuses are shares of the trip
  resistance), which ends on the trip fuse for two cycles with no strobe. dV at each strobe,
  the StrongARM's output edge and the dout edge give T0 and TAU for each sign and the latch
  delays. At the end X sits at VG, so M1 and M2 carry the same current, the supply gives the
  column's current, and RB and IREF follow. The supply is not read in the DC sweep, where the
  SR latch can rest undecided and draw crowbar current.

The model then reads the access bench's fuses on the sequencer's RTL in Icarus, and the same
reads run once on transistors. The table gives the parameters of the model runs named at its
head. T0 is the law's delay at dV = VDD and TAU its growth as dV shrinks, so neither may be
negative. Where the free least-squares line breaks a bound, the best fit on that bound is
taken: a flat law at the mean delay (TAU = 0) or a line through the origin (T0 = 0).

.. include:: model_parameters.rst

Sequencer
---------

The sequencer's self-checking bench (rtl/tb_otter_fuse_seq.sv) runs it around the model with
the model's default parameters, walking the pattern 0xA5C3 and its complement at the fuse
limits, with resets in each phase and after done, and checking every output in both phases of
every cycle. The same bench passes on the synthesised netlist, and a reset test fails on any
unknown output. The stock OpenROAD flow routes it with no violation and no negative slack at
slow and fast with a 5% derate, and the flow's own DRC of its GDS flags no rule that bears on
the block, its whole-chip density and fill rules apart (doc/flow.rst). The read of the flow's
netlist on transistors
at 0.9 V is recorded in doc/gates.rst.
