Sequencer through the stock OpenROAD flow
=========================================

The sequencer (rtl/otter_fuse_seq.sv, with the program sequence and strobe that it shares with
the array's sequencer) is taken from RTL to a routed layout by the OpenROAD-flow-scripts installed at ``$FLOW_HOME``, on its ihp-sg13g2
platform, with no change to the flow itself. Synthesis reads the RTL with slang and ``SYNTHESIS`` defined, so the
strobe's XOR of its two phase flops is the instantiated sg13g2_xor2_1. The
platform's own LEF, GDS and power grid are used, with the sg13g2_stdcell Liberty of the PDK
at slow (1.08 V, 125 C) and fast (1.32 V, -40 C).

``make flow`` runs flow/run_flow.py, which empties build/flow, runs the flow there, and then
times the routed design once for each corner in its own OpenROAD session (flow/corner_sta.tcl)
with that corner's Liberty alone, the flow's extracted SPEF and flow/constraint.sdc. It prints
the figures of signoff's command bench ``flow`` and copies the final netlist to
build/flow/otter_fuse_seq.final.v and the Yosys netlist to build/flow/otter_fuse_seq.yosys.v.
The settings of flow/config.mk that the array's run shares are in flow/common.mk.
Any failed step, or a figure that its report does not give, stops it with a non-zero exit
and no figure printed.

Constraints
-----------

The clock is 20 ns on clk, with its high phase at the short end of the 45 to 55% duty range
(9 ns), because the strobe's falling-edge flop takes sense on the falling edge. Cell and net delays carry
the specification's 5% derate, early and late. Setup uncertainty is 0.2 ns and hold
uncertainty 0.05 ns. Port delays count from the mean clock arrival at the registers, taken
from signoff's /opt/signoff/sdc.tcl, so the constraints are read again once the clock tree
is built. Everything but the design's name, the clock period line that ORFS reads for
synthesis and the loads is in flow/sequencer.sdc, which the array's constraints share.

.. list-table::
   :header-rows: 1

   * - Port
     - Delay against clk
     - Drive or load
     - Basis
   * - dout
     - input, max 15 ns, min 0
     - sg13g2_inv_1
     - strobe at 11 ns for 55% duty plus 4 ns to dout; ren low clears the sense latch on the
       edge that samples row 15
   * - rst_n
     - max delay 20 ns, no hold check
     - sg13g2_buf_4
     - asserted asynchronously, released through the synchroniser
   * - prog, addr[3:0]
     - max delay 20 ns, no hold check
     - sg13g2_buf_4
     - static around the release of rst_n, taken by the edge that releases the synchronised
       reset
   * - wl[15:0], ren
     - output, max 16 ns, min 0
     - 40 fF each, 1.7 pF on ren
     - at the row selects 5 ns before the earliest strobe; the row driver's 16u/8u input
       inverter; the column isolation Mi and the core's replica select and bit replica (1000u
       of hv gate), 60u of lv gate and 300 um of wire on ren
   * - vsel, pulse
     - output, max 16 ns, min 0
     - 150 fF, 260 fF
     - held to the same bound as ren; 93u of gate in header_reference and wl_supply on vsel,
       the 160u pulse switch and the 10u hv level shifter of header_reference on pulse
   * - q[15:0], done
     - output, max 4 ns, min 0
     - 10 fF
     - SoC inputs
   * - sae
     - none
     - 10 fF
     - the gated clock itself, half a period after wl

Flow settings
-------------

- ``CORNERS = slow fast`` with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``, so timing repair
  sees both corners, and ``HOLD_SLACK_MARGIN = 0.1``.
- The die is 135.36 by 139.86 um and the core 95.04 by 94.5 um (25 rows), its corner on the
  site grid. The platform's 17.5 um margin is too narrow for its power ring (see the design
  failures). The core grew from 75.84 by 75.6 um with the program sequence, whose 16 more
  flip-flops, step compares and row decoder took the area of the netlist that
  synth/otter_fuse_seq.tcl writes from 2393 um2 to 4197 um2.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), and a
  global routing layer adjustment of 0.3 (flow/fastroute.tcl).
- ``CTS_CLUSTER_SIZE = 8``, ``CTS_CLUSTER_DIAMETER = 50`` and ``CTS_BUF_DISTANCE = 100``,
  because the Liberty's fanout limit of 8 binds the clock tree too.
- ``SKIP_CTS_REPAIR_TIMING = 1``. flow/post_cts.tcl marks the tree as built, reads the SDC
  again from ``SEQUENCER_SDC``, repairs timing and legalises.
- Filler cells are sg13g2_fill_1 and sg13g2_fill_2, with no decap.
- ``NUM_CORES = 2``.

Results
-------

The loads are taken from the cells at 1.5 fF per um of lv gate and 1.55 fF per um of hv gate,
as for the array's sequencer. Until the array's run they were 90 fF on ren, vsel and pulse,
far under the 1.7 pF that ren drives. The figures below come from a run of ``make -s flow``
with the loads of the table. They are from the routed layout, timed with the flow's own OpenRCX
extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - route_violations
     - 0
     - 0
   * - drc_errors
     - 0
     - 0
   * - setup_slack_slow_ns
     - at least 0
     - 2.2564 ns
   * - hold_slack_slow_ns
     - at least 0
     - 0.3935 ns
   * - setup_slack_fast_ns
     - at least 0
     - 3.1353 ns
   * - hold_slack_fast_ns
     - at least 0
     - 0.1363 ns

- At slow the worst setup path runs from the ren register to the ren port through an
  sg13g2_buf_8 that timing repair put on it, which drives the 1.7 pF with a 1.37 ns slew.
  With 90 fF on ren the same path kept 2.92 ns at slow and 3.44 ns at fast. The worst hold
  path at fast is the strobe's falling-edge flop through its own toggle. The paths are in
  build/flow/sta_slow.log and build/flow/sta_fast.log.
- The design has 278 standard cells of 4966 um2 (55% of the core), besides the filler cells.
  The flow's route count is taken after detailed routing, whose DRC list went from 102 to 33,
  22 and 0 violations in four iterations, with no antenna violation.
- The run above took 117 s of wall time and 146 s of CPU time in ORFS on 2 cores, while other
  jobs shared the machine. The two timing sessions take about a second each.

DRC of the final GDS
--------------------

After ``finish`` the same make runs the flow's own ``drc`` target, the platform's
sg13g2_minimal KLayout deck on the final GDS (``KLAYOUT_DRC_FILE`` of the platform).
flow/run_flow.py reads its report database and prints ``drc_errors``, the own row
``flow_drc`` (at most 0), counting every flagged rule except those whose description in the
deck names a global density or the coverage of an 800 um chip area. Those judge a whole chip
after its fill, not a 135 um block, and are listed on standard error and not counted.

In the run above the deck took 10 s and flagged no rule that bears on the block
(``drc_errors = 0``). It flagged the 15 whole-chip rules AFil.g/g1, AFil.g2/g3, GFil.g,
M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d, once each. The block carries no metal or active fill of its own; the report gives no density
figure, so how far the block is from each range was not read.

Array sequencer
---------------

The array's sequencer (rtl/otter_fuse_array_seq.sv with the same common modules) goes through
the same flow by the same script. ``make array-flow`` runs ``flow/run_flow.py array``, which
works in build/flow_array with flow/config_array.mk and flow/constraint_array.sdc, prints the
figures of signoff's command bench ``array_flow`` under the same names, and keeps
build/flow_array/otter_fuse_array_seq.final.v and otter_fuse_array_seq.yosys.v. The DRC of the
final GDS and its count are those of the 16-fuse run.

The clock, derates, input delays and output delays are those of the 16-fuse sequencer. The
column selects and park are held to the bound of wl, and the column program outputs to that of
vsel and pulse. The loads are taken from the array's cells, at 1.5 fF per um of lv gate
(sg13g2_inv_8 in the typ Liberty) and 1.55 fF per um of hv gate (0.41 pC to 1.32 V on
200u/0.45u).

.. list-table::
   :header-rows: 1

   * - Port
     - Delay against clk
     - Load
     - Basis
   * - wl[15:0]
     - output, max 16 ns, min 0
     - 150 fF
     - the 64u/32u input inverter of array_row_driver, 20 um of wire
   * - col[15:0], park
     - output, max 16 ns, min 0
     - 65 fF
     - 15u of gate in column_select and its 40 fF of wire
   * - pcol[15:0]
     - output, max 16 ns, min 0
     - 60 fF
     - the 10u hv level shifter input and 3u of hold gates in column_program, 40 fF of wire
   * - ren
     - output, max 16 ns, min 0
     - 1.15 pF
     - the core's replica select and bit replica (600u of hv gate), 120u of lv gate in the
       core, the selects, the column programs and the header, 500 um of wire
   * - vsel
     - output, max 16 ns, min 0
     - 150 fF
     - 93u of lv gate in header_reference and wl_supply
   * - pulse
     - output, max 16 ns, min 0
     - 260 fF
     - the 160u pulse switch and the 10u hv level shifter of header_reference
   * - q[255:0], done, sae, dout, rst_n, prog, addr[7:0]
     - as the 16-fuse sequencer
     - as the 16-fuse sequencer
     - the same kinds of port

The die is 272.64 by 275.94 um and the core 232.32 by 230.58 um (484 sites by 61 rows), with
the margins of the 16-fuse run. The flow's pin placer places the 322 pins, as in the 16-fuse
run. The one setting of its own is ``CTS_ARGS``, which repeats the clock tree settings of
flow/common.mk and adds ``-apply_ndr none``. With the tool's default the clock root nets have
twice the Metal2 spacing, and a last spacing error on such a net costs the detailed router a
stubborn-tiles pass over the whole die.

The figures below come from a run of ``make -s array-flow`` with the files as they stand.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - route_violations
     - 0
     - 0
   * - drc_errors
     - none set
     - 0
   * - setup_slack_slow_ns
     - at least 0
     - 2.5704 ns
   * - hold_slack_slow_ns
     - at least 0
     - 0.3698 ns
   * - setup_slack_fast_ns
     - at least 0
     - 3.2742 ns
   * - hold_slack_fast_ns
     - at least 0
     - 0.1196 ns

- The worst setup path at both corners runs from the ren register to the ren port through a
  sg13g2_buf_8 that drives 1.15 pF. The worst hold path runs from the pcol[8] register round
  to itself at slow and from the col[6] register into rows[5].bits[6] at fast.
- The design has 1981 standard cells of 31453 um2 (59% of the core), besides the filler
  cells, among them 334 flip-flops and 16 clock gates. Detailed routing went from 556 to 159,
  104 and 0 violations in four iterations, with no antenna violation, and the DRC of the GDS
  flagged only the 15 whole-chip rules of the 16-fuse run.
- The run took 294 s of wall time and 437 s of CPU time in ORFS on 2 cores. Detailed routing
  took 151 s and 252 s of CPU, global routing 37 s and 70 s, the DRC of the GDS 24 s, the
  clock tree 11 s, and the final report 8 s.
- A first run with the pins held to the die's sides (the analog ports at the bottom, q on top
  and at the right) and the default rule on the clock root took 1025 s of wall time and
  1602 s of CPU time, 1325 s of it in detailed routing, 493 s in the stubborn-tiles pass for
  one Metal2 spacing error. Its slacks were 1.9137 and 0.3287 ns at slow and 3.2915 and
  0.0920 ns at fast.

Not covered
-----------

- Each corner is timed with the one extraction that the flow makes, at nominal RC, not with
  maximum RC at slow and minimum RC at fast.
- The flow's LVS of the GDS was not run; the flow's ``make lvs`` fails as installed. The
  whole-chip density and fill rules of its DRC are left to the chip.
- The count of route violations is the detailed router's. Filler cells are placed after it
  and carry only the supply rails.
- The array's pins are placed by the flow's pin placer, not to a floorplan of the array.
- sae has no timing check of its own. Both of its edges come from flops, as wl does, and make
  gates measures its skew against wl on the kit's transistor cells at slow, 0.9 V, -40 C. The
  array's sequencer has the same strobe block, but its skew against col was not measured on
  transistors.
