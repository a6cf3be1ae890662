otter-fuse datasheet
====================

otter-fuse is the eFuse macro of an SoC's boot configuration and key store on IHP SG13G2. It
comes as two IPs built from the same cells, each with its own configuration:

.. list-table::
   :header-rows: 1

   * - IP
     - Fuses
     - Read at power-up
     - Configuration
   * - otter_fuse
     - 16, one column
     - 19 cycles, 380 ns at 50 MHz
     - signoff/otter_fuse.toml
   * - otter_fuse_array
     - 256, 16 by 16
     - 275 cycles, 5.5 us at 50 MHz
     - signoff/otter_fuse_array.toml

Both read with zero misreads from 1.32 V down to 0.9 V, from -40 C to 105 C, over process
corners and mismatch, with an unprogrammed fuse at up to 300 ohm and a programmed one at 1 kohm
or more. Both program one fuse at a time from vprog on sg13_hv devices, at 8 to 16 mA.


otter_fuse, 16 fuses
--------------------

otter_fuse reads one column of 16 eFuses into a shadow register at power-up, with its read
path built from lv devices, its program path on sg13_hv devices and its sequencer from the
sg13g2_stdcell library.

The sense is current-mode. A source-follower clamp holds the selected fuse near 38 mV at the
trip. A PMOS mirror copies the current of a 550 ohm reference leg onto the column's clamp
drain X, and a StrongARM compares X with the mirror's gate VG at the strobe. The mirror PMOS
have gate and n-well tied, so their source-well junction is forward-biased by VSG. This lowers
the magnitude of VT by about 75 mV and keeps the mirror in moderate inversion at 0.9 V and
slow, -40 C, where a plain-well mirror of the same size needs 0.51 V of VSG against 0.43 V.

Block diagram
~~~~~~~~~~~~~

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
registered one-hot wordlines, strobes sae from a falling-edge flop after each row, and holds
the word in the shadow register. Before the walk it runs the program sequence when prog is high.
The sense core, with the reference leg's replicas Mir and Mbr, is drawn and extracted
(doc/plots/layout.png), 193.9 um by 24.3 um, and the column isolation Mi joins its bitline bl to
the column's fuse line bf. The column is 16 bench-model
fuse resistors on 200u/0.45u hv bit devices, each driven by a row driver from the wordline
supply vwl, which wl_supply makes from VDD in a read and from vprog in program. The program
header drives bf from vprog. The column, the row drivers, wl_supply and the header are
schematics with estimated wire loads.

Ports
~~~~~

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
~~~~~~

Cycles count rising edges of clk from the synchronised release of rst_n. With prog low the
walk reads one row a cycle:

::

    cycle    0   1   2   3   4   5   ... 17  18  19  20
    clk      ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__‾‾__‾‾__
    ren      ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾________
    wl[0]    ____________‾‾‾‾________... ________________
    wl[1]    ________________‾‾‾‾____... ________________
    wl[15]   ________________________... ____‾‾‾‾________
    sae      ______________‾‾__‾‾__‾‾... __‾‾__‾‾________
    done     ________________________... ________‾‾‾‾‾‾‾‾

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
   * - dout valid after wl[k] rises (access time); the sequencer's clock-to-row delay is not
       included
     - 3 + k
     - see Electrical characteristics
   * - done rises and q holds the word
     - 19
     - 380 ns

The strobe follows the falling edge of clk, so at 45% duty it comes 9 ns after the row's edge.
Both come from flops, so the strobe's delay tracks the row's, and on the kit's transistor cells
of the routed sequencer at slow, 0.9 V, -40 C it comes 0.09 ns later than that at the least
(make gates, doc/gates.rst); no other corner was timed. There the read is strobed while the sense
node still recovers from the row change. Over 200 mismatch samples at slow, 0.9 V every bit
reads right at -40 C and 105 C, but the 300 ohm read's margin at -40 C is -28.0 mV less three
sigma, against the 30 mV that the design asks (schematic cells around the extracted core, CI's
mc bench, README). A 300 ohm fuse flips on nominal devices only at 436 ohm at that timing. The
hardest read of the bias range, 300 ohm after an open fuse with ibias at 8 uA and vprog
grounded, reads right over 200 samples at slow, 0.9 V, -40 C with the strobe at the measured
skew, although X is then still 22.9 mV above VG just before the strobe in the mean (9.0 mV
sigma), because X goes on falling while the StrongARM decides.

Programming
~~~~~~~~~~~

With prog high at the release of rst_n the sequencer keeps ren low, switches vwl to vprog at
cycle 2 with every row low, raises the addressed row VWL_CYCLES (8) cycles later, and drives the
pulse for PROG_CYCLES (250) cycles from the next one. The row falls one cycle after the pulse,
vwl returns to VDD one cycle later, and the walk starts VWL_CYCLES cycles after that, at cycle
271, with done at cycle 288 (5.76 us at 50 MHz). The header is never on while ren is high,
while no row or two rows are selected, or while vwl is not at vprog, and a reset ends the pulse
at once. Every device that can see vprog is hv, or sees at most VDD: the figures below hold the
largest voltage between any two terminals of every lv and every hv device in the column, the row
drivers, wl_supply, the header and Mi over each whole run.

With prog high, in cycles from the synchronised release (wl[k] is row addr):

::

    cycle    0   1   2   3   ... 10  11  12  ... 260 261 262 263 264 ... 271 272
    clk      ‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__‾‾__... ‾‾__‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__
    vsel     ________‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾‾‾‾‾________... ________
    wl[k]    ________________... ‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾____________... ________
    pulse    ________________... ____‾‾‾‾‾‾‾‾... ‾‾‾‾________________... ________
    ren      ________________... ____________... ____________________... ‾‾‾‾‾‾‾‾

The program current is about 1080 times ibias. The header takes ibias in program through its
own reference, whose area holds the current to under 1% a sigma of mismatch. Back from a program,
or after a reset during the pulse, vwl is drained before the VDD switch turns on, and into
program the vprog switch turns on only once the VDD switch is off, so no current flows from
vprog into VDD. After a reset that ends a program sequence, rst_n must stay low for at least
100 ns, so that vwl is back at VDD before the walk.

The program rows run the whole circuit with the sense core extracted, at every corner, -40 C
and 105 C, ibias at 8 and 12 uA and a fuse of 100 or 300 ohm before it opens, 40 runs of the
program bench with a 10-cycle pulse (rows 4 to 15, which it never raises, in one row driver of
m = 12; the full-length program keeps all 16). The program_mc bench runs the header with the
sense core's clamp bias and column switch and the fuse column, with row 1's fuse as the bench
fuse, over 200 fixed-seed samples at each end of the window. Their figures are in the table
of electrical characteristics below, and the full-length program of 250 cycles is recorded in
doc/program.rst.

A program started right after power-up begins with the header's reference gates partly
charged, because they follow ibias through 200 kohm only while the IP is idle. The gates hold
about 12 pF, which ibias charges in about 500 ns, a tenth of the 5 us pulse. The program bench
starts from an operating point, so no bench runs that case.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is generated by `make datasheet` from one run of every bench of the whole
circuit at every corner of its rows, on the sense core's merged extracted netlist with the
other cells as schematics. Its head names the runs and the commit (d99e4f4), which came before
the leaner CI decks, whose mismatch draws and read history differ a little (the README gives
CI's figures of this commit). The corners are tt (1.2 V, 27 C),
slow (ss, 0.9 V, -40 C, wcs resistors and capacitors), fast (ff, 1.32 V, 105 C, bcs), and sf
and fs (0.9 V, -40 C). Rows with ibias or temperature settings read the access bench at -40 C
and 105 C with ibias at 8 and 12 uA as well, and the mismatch rows use 200 fixed-seed samples
at slow at each temperature. Typ is the tt corner at 27 C and 10 uA. Every figure comes from
transistor benches, apart from the rows of the model, which runs in Icarus with parameters
taken from block runs of the same cells at the same corner.

.. include:: characteristics.rst

Notes on the figures:

- The access time runs from wl[k]'s edge, as the access bench drives it from the sequencer's
  RTL with no clock-to-output delay: half a clock period from the row's edge to the strobe plus
  the decision of the StrongARM and SR latch, so it follows the clock. The sequencer's own delay
  from the clock edge to wl[k], 2.05 ns on the kit's transistor cells at slow, 0.9 V, -40 C
  (make gates, doc/gates.rst), is not in it, and neither is the strobe's skew against its row,
  0.09 to 0.28 ns there.
- The trip sits near 600 ohm at slow rather than 550 ohm, because the reference rppd is at its
  wcs corner while the bench fuses are ideal resistors.
- The junction current is the well current of every gate-and-well-tied PMOS, averaged over
  eight reads. It is a few nA when cold and grows about tenfold every 40 C.
- ngspice devices make no noise in a transient, so the misread counts hold for mismatch and
  not for noise.

Curves
~~~~~~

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
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~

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
~~~~~~~~~

The sequencer's self-checking bench (rtl/tb_otter_fuse_seq.sv) runs it around the model with
the model's default parameters, walking the pattern 0xA5C3 and its complement at the fuse
limits, with resets in each phase and after done, and checking every output in both phases of
every cycle. The same bench passes on the synthesised netlist, and a reset test fails on any
unknown output. The stock OpenROAD flow routes it with no violation and no negative slack at
slow and fast with a 5% derate, and the flow's own DRC of its GDS flags no rule that bears on
the block, its whole-chip density and fill rules apart (doc/flow.rst). The read of the flow's
netlist on transistors
at 0.9 V is recorded in doc/gates.rst.
otter_fuse_array, 16 by 16
--------------------------

otter_fuse_array reads 256 fuses in sixteen columns through one sense core, the drawn core of
otter_fuse, and programs any one of them. Each column's fuse line bf_c reaches the core's
bitline bl through its own column select Ms_c, the 400u/0.45u hv NMOS of the column isolation
under a local driver that breaks before it makes. Each of the sixteen array_row_drivers drives
its row's bit devices in every column. A seventeenth select, park, holds bl on a dummy load of
the reference's size whenever ren is high and no column is selected, so the first read of each
row starts from a loaded bitline. The array shares the header reference of otter_fuse, and
each column has a program output of its own, which pcol turns on.

Block diagram
~~~~~~~~~~~~~

::

                     ┌── Ms_park ── 534 ohm rppd           park: ren high, no column selected
     bl ──┬──────────┼──── Ms_0 ── bf_0 ────── Ms_1 ── bf_1 ─── … ─── Ms_15 ── bf_15
          │ sense    │     col0      │ fuse (k,0)      │ fuse (k,1)             │ fuse (k,15)
          │ core     │               │ f_k0            │ f_k1                   │ f_k15
          │ (Mir and │               Mb_k0 ◄─ g_k ─────┼─ Mb_k1 ◄─ g_k ── … ────┼─ Mb_k15 ◄── array_row_driver k ◄── wl[k]
          │ Mbr in   │               │ vssc_0          │                        │
          │ ref_leg) │  drain lines  │ out_0           │ out_1                  │ out_15
                                    Mh_0 ◄─ hg or src  Mh_1                     Mh_15      column outputs in one bank (pcol)
                                     └──── src_c straps ── vbank ── diode of the header reference (hg) ── vprog

    sequencer: clk, rst_n, prog, addr[7:0] in; ren, sae, vsel, pulse, wl[15:0], col[15:0], park,
    pcol[15:0] to the analog blocks; q[255:0], done out

The sequencer (rtl/otter_fuse_array_seq.sv) shares the reset synchroniser, the program request
and sequence and the strobe with the 16-fuse sequencer. Its shadow
register's clock is gated by row with sixteen sg13g2_lgcp_1, each open only in its row's
column cycles, so the fifteen idle rows' bits see no clock edge.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss, vprog, clk, ibias
     -
     - as for otter_fuse
   * - rst_n
     - input
     - active low, asserted asynchronously, released through two flops; its release starts
       the walk. When it ends a program sequence it must stay low for at least 100 ns, so that
       vwl is back at VDD before the walk
   * - prog, addr[7:0]
     - input
     - static around the release of rst_n, which samples them; addr[3:0] is the row k and
       addr[7:4] the column c, and prog high programs fuse (k, c), read into q[addr], then
       reads
   * - q[255:0]
     - output
     - shadow register, q[16c + k] the fuse of row k and column c, so column 0 is q[15:0];
       zero from reset until done rises
   * - done
     - output
     - high once all 256 fuses are read; the read path is then off

Timing
~~~~~~

The walk is row by row. Each row has one row cycle, in which the rows change with no column
selected and park up, and then sixteen column cycles. In column cycle c the select rises on
the clock edge, the strobe follows half a period later, and q[16c + k] takes dout on the next
edge. Cycles count rising edges of clk from the synchronised release of rst_n:

::

    cycle    0   1   2   3   4   5   ... 19  20  21  ... 274 275
    clk      ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__‾‾__... ‾‾__‾‾__
    ren      ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾____
    park     ________‾‾‾‾‾‾‾‾________... ____‾‾‾‾____... ________
    wl[0]    ____________‾‾‾‾‾‾‾‾‾‾‾‾... ‾‾‾‾________... ________
    wl[1]    ________________________... ____‾‾‾‾‾‾‾‾... ________
    col[0]   ________________‾‾‾‾____... ________‾‾‾‾... ________
    col[1]   ____________________‾‾‾‾... ____________... ________
    col[15]  ________________________... ‾‾‾‾________... ‾‾‾‾____
    sae      __________________‾‾__‾‾... __‾‾______‾‾... __‾‾____
    done     ________________________... ____________... ____‾‾‾‾

.. list-table::
   :header-rows: 1

   * - Event
     - Cycle
     - At 50 MHz
   * - ren and park rise, no row and no column selected
     - 2
     - 40 ns
   * - row cycle of row k: wl[k-1] falls and wl[k] rises, park high
     - 3 + 17k
     - 60 ns + 340 ns k
   * - col[c] rises as col[c-1] or park falls; sae strobes half a period later
     - 4 + 17k + c
     - 80 ns + 340 ns k + 20 ns c
   * - q[16c + k] takes dout
     - 5 + 17k + c
     -
   * - done rises and q holds the word; ren, park, wl[15] and col[15] fall
     - 275
     - 5.5 us

At 45% duty the strobe comes 9 ns after each select edge. Over 50 mismatch samples at slow,
0.9 V, -40 C the array's reads keep 34.9 mV of margin less three sigma on its 300 ohm reads and
55.6 mV on its 1 kohm and open reads there (schematic cells around the extracted core, CI's
array_mc bench).

Programming
~~~~~~~~~~~

With prog high the sequence is that of otter_fuse, with the pulse ROW_TO_PULSE (4) cycles after
the addressed row and pcol[c] rise rather than one, because a programmed row charges sixteen
bit-device gates to vprog and pulls vwl down with them. At slow, -40 C the row reaches 95% of
vprog 60.0 ns after wl with vprog at 3.0 V and 61.1 ns with 3.6 V, so the pulse starts 80 ns
after the row. The walk that follows is the 274-cycle walk above. In cycles from the
synchronised release, with k = addr[3:0] and c = addr[7:4]:

::

    cycle    0   1   2   3   ... 10  11  ... 14  15  ... 264 265 266 267 ... 274 275
    clk      ‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__... ‾‾__‾‾__... ‾‾__‾‾__‾‾__‾‾__... ‾‾__‾‾__
    vsel     ________‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾________... ________
    wl[k]    ________________... ‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾... ‾‾‾‾____________... ________
    pcol[c]  ________________... ‾‾‾‾‾‾‾‾... ‾‾‾‾‾‾‾‾... ‾‾‾‾____________... ________
    pulse    ________________... ________... ‾‾‾‾‾‾‾‾... ________________... ________
    ren      ________________... ________... ________... ________________... ‾‾‾‾‾‾‾‾

The done rises at cycle 547, 10.9 us at 50 MHz. Each column's output, a 3600u/0.6u hv PMOS
onto its fuse line, has its gate passed to the shared mirror gate hg while pcol[c] is high and
held at its own source otherwise, through a level shift that keeps it off with VDD absent.
Each column also has its own fuse-line hold on NOR(ren, pcol[c]), so while a fuse is
programmed the other fifteen fuse lines sit at vss. The sixteen outputs stand in one bank beside
the mirror's diode on the diode's own vprog node, because the mirror loses about 0.7% of its
current for each mV that an output's source sits under the diode's. The program current is
about 1080 times ibias. The wires of the program path are resistors at wcs from the floorplan
in doc/design.md, and the program benches program fuse (1, 15) of the far column, which has the
longest drain line.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is generated by `make datasheet` from one run of the array's benches at the
conditions of their rows, its model included, on the sense core's merged extracted netlist with
the other cells as schematics. Its head names the runs and the commit (d99e4f4), which came
before the column select's revised driver and the leaner CI decks, so its column gap, access time
and program figures are those of the earlier cut; the README gives CI's figures of this commit.
The array's CI benches
run reduced decks: array_read and the program benches hold rows 2 to 15, which their two-row
walks never raise, as one driver and one bit device of m = 14 a column, and array_access reads
two columns of two rows on the sequencer's timing from sources. doc/array_reduced.rst compares
the reduced array with the whole one on the same walk at slow.

.. include:: array_characteristics.rst

The records of the runs too long for CI, each made by the make target that it names:

.. list-table::
   :header-rows: 1

   * - Record
     - What it holds
   * - doc/array_walk.rst (make array-walk)
     - the whole 274-cycle walk of the whole array on transistors at tt and slow, a word in
       every row, and at slow on two sets of random words
   * - doc/array_reduced.rst (make array-compare)
     - the reduced array of the read bench against the whole one, the same walk at slow
   * - doc/array_mc.rst (make array-mc)
     - 200 mismatch samples at slow at each of -40 C and 105 C, and 40 at fast, 105 C with the
       column gap
   * - doc/array_program.rst (make array-program)
     - the full-length program of fuse (1, 15) and the whole walk after it, whole array
   * - doc/supply_breakdown.rst (make array-supply, make supply-breakdown)
     - the supply current at tt, 1.2 V, 50 MHz, the sequencer on kit transistors, split by block

Supply current
~~~~~~~~~~~~~~

Over one row cycle and its sixteen column cycles at tt, 1.2 V, 27 C and 50 MHz, with every fuse
at 300 ohm, the array draws 521.6 uA against the specification's 560 uA in CI's row
array_supply_current, on the sense core's merged extracted netlist and the other cells'
schematics. That row's bench holds rows 2 to 15 as in the read bench and keeps on the kit's
transistors only the sequencer's cells that the window switches, with the cells that it clocks
without moving their outputs as one copy each and the rest as their leakage. The whole array
with the sequencer's whole view (make array-supply, about 24 CPU minutes) draws 524.3 uA, 0.5%
more, and doc/supply_breakdown.rst splits it by block (make supply-breakdown). The design target
of 450 uA is missed by the sequencer, which draws 195 uA where about 118 uA was estimated.

Program current over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The far column's program current over 200 fixed-seed samples at each end of the window, the
header reference, the far column's output and its wires at the operating point, is held by the
rows array_program_mc_low and array_program_mc_high in CI. The samples of
the datasheet's run are the lower histogram pair of doc/plots/program_mc.png, beside those of
the program_mc bench of otter_fuse.

Real-number model
~~~~~~~~~~~~~~~~~

model/otter_fuse_array_model.sv models the array's read and program paths for the array
sequencer's benches, on the laws of the otter_fuse model, which both models take from
model/sense_laws.svh: the clamp law, node X relaxing with RX CX and the StrongARM's decision
law for each sign. The array adds the select path. Column c's fuse line reaches the bitline
through its select's RSEL once TSEL has passed after col[c] rises with ren high, and each row's
fuse joins the line through RROW once its gate is up, TROW after wl[k] in a read. park puts
RPARK on the bitline. A strobe with other than one row and one column selected, park counted
as a select, reads x. In program the addressed fuse carries the header current IPROG, limited
by what vprog can drive through the fuse and RBIT past VHEAD, once its row's gate is at vprog,
TROW_PROG after wl, with pulse and vsel high, ren low, one pcol and no col. The charge adds up
over every such interval, and the fuse opens to 3 kohm at its opening charge.

`make array-model` takes every parameter from four block runs at the corner that signoff gives
it, each on the array's own cells:

- the sense core on the bitline with the fifteen off selects and park, a DC sweep, a
  small-signal run and a transient of strobes, read as in the otter_fuse model;
- one column select and park from col, and one array_row_driver with sixteen bit-device gates,
  read and then program to vprog through wl_supply, for TSEL, RSEL, RPARK, TROW, TROW_FALL and
  TROW_PROG;
- the header reference with one column's output into 300 ohm at 10 uA, for IPROG, VHEAD and
  RBIT.

The model then walks all 256 bits on the sequencer's RTL in Icarus after one program, with fuse
(k, c) at bit (k + 3c) mod 16 of 0xA5C3 at the fuse limits and one fuse open, and reads the
access bench's fuses on its own timing beside the same reads on transistors. The table gives
the parameters of the model runs named at its head.

.. include:: array_model_parameters.rst

Sequencer
~~~~~~~~~

The array sequencer's self-checking bench (rtl/tb_otter_fuse_array_seq.sv) runs it around the
model with its default parameters, the fuses at 300 ohm and 1 kohm. It reads four patterns,
programs 0x01 and then 0x10 from a blank array and checks that only q[1] and q[16] change, then
programs every other address, each followed by its walk and a check that only q[addr] changed,
and asserts reset in a walk, in a pulse and after done. prog is held high across each release.
Every output is checked in both phases of every cycle, with the forbidden states of the selects,
the rows and the program outputs. It shares its program-sequence checks with the otter_fuse
bench (rtl/tb_program_checks.svh). The reset test runs its reset cases and fails on any unknown
output. The stock OpenROAD flow routes the sequencer (2001 cells, 31556 um2) with no violation
and no negative slack at slow and fast with a 5% derate (doc/flow.rst).

Curves
------

.. figure:: plots/access_curves.png

   Access time and the least sense signal at the strobe of both IPs against temperature at slow,
   0.9 V and fast, 1.32 V, and against VDD from 0.8 V, the specification's stretch supply, at
   slow, -40 C, from the access benches of the datasheet's runs (otter_fuse's fuse-limit reads;
   every read of otter_fuse_array). A crossed point misread: there |X - VG| is on the wrong side
   of VG, as otter_fuse's 300 ohm reads are at 0.8 V, where its rows rise too slowly and X has
   not recovered from the row's edge by the strobe (signoff/pending, low_supply_reads_stretch).

.. figure:: plots/trip_corners.png

   Trip resistance of both IPs' sense cores at every corner, from the models' DC block runs:
   the core on its column in otter_fuse, and on the bitline with the fifteen off selects and
   park in otter_fuse_array.

.. figure:: plots/program_mc.png

   Program current of every mismatch sample at both ends of the window, 200 samples each: slow,
   -40 C, 8 uA, 300 ohm and fast, -40 C, 12 uA, 100 ohm, for otter_fuse's column and the array's
   far column.
