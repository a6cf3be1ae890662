Design review
=============

The plan was reviewed against the specification before design, and its changes for the
drawn core again after the first cut (findings 11 to 15 below come from that second review).
Finding 16 comes from working the model's agreement row through the access bench's reads.
Findings 17 to 21 come from the review of the programming path, the margin reads and the array,
which was made before the programming path was designed. Findings 22 to 28 come from the review
of the program path as built, with its first CI run. Findings 29 to 35 come from the review
of the array's plan against the landed 16-fuse design, and findings 36 to 38 from the review
of the array as it first read on transistors. Findings 39 to 43 come from the review of the
margin reads and the program verify, made before they were designed, and findings 44 to 50 from
the review of CI's room for the rows that had left it, the column select's enable, the reads at
0.8 V and the read integrity. Findings 56 to 58 come from runs of the mismatch decks on seeds
that no configuration uses and of the program bench at conditions that no row reads. Findings
66 and 67 come from a run of the mc bench with the strobe at the synthesised sequencer's own
skew and from the CPU time of the row that it added.
Each finding keeps its failing case, its severity, the fix taken into the design and the test
or run that covers it. Figures quoted here come from schematic runs, those of rows 1 to 10
from the runs named in the README and those of rows 11 and 13 from the access bench. Rows 12
and 14 name runs of the drawn and extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The bitline has no upper bound. A follower's source rises as its current falls, so a
       10 kohm or open fuse at fast, 1.32 V, 105 C sees well over 0.1 V, and a cycle with the
       clamp on and no row leaves bl high for the next 300 ohm fuse.
     - high
     - A matched rppd bleed of about 1 kohm on bl and blr, switched by ren. bl is held at
       vss while ren is low. The clamp is 48u/0.45u, near weak inversion.
     - access bench reads 1 kohm, 300 ohm, 10 kohm, open and 300 ohm after open; row
       fuse_voltage at fast, -40 C and 105 C.
   * - 2
     - The first read is late, or lands on a charged bitline, when ren and wl0 rise together.
     - high
     - ren rises at cycle 2 with no row selected and bl held by the bleed; wl0 rises at
       cycle 3 like every other row.
     - access bench starts from ren low with the sequencer's own timing and counts row 0 in
       t_access_ns; read bench walks from reset.
   * - 3
     - A long-channel mirror needs 0.9 to 1 V of VSG at slow, -40 C, and the forward junction
       current is worst at slow, 105 C, not at fast.
     - high
     - Gate-and-well-tied mirror of 100u/0.45u (moderate inversion, IC near 3 by the gm/ID
       tables), VSG 0.44 V at slow, -40 C. The junction current is read over every facing
       diffusion through the well's own port.
     - own row junction_slow_hot (access bench, slow, 105 C) beside junction_current; own row
       mirror_vsg.
   * - 4
     - Run times were under-booked; a transient bisection per sample would take hours.
     - high
     - mc is one 100 ns transient and one DC sweep of a test fuse; supply reads four rows;
       the 16-row read of the synthesised netlist at 0.9 V is a separate make target.
     - CPU time of each bench, measured once, is in the README, and that of make gates in
       doc/gates.rst.
   * - 5
     - The margins were overstated, so 200 samples could misread with offset at the limit.
     - medium
     - Offset target 3% of Iref; clamp gate area 22 um2 and mirror gate area 45 um2 per device.
     - mc prints offset_pct in every sample; rows mismatch_reads and offset_sigma.
   * - 6
     - X keeps the last bit, so a 1 kohm read after a 300 ohm read starts from the wrong rail
       and the measured trip depends on history.
     - medium
     - X was first shorted to VG from the decision to the next wordline edge. The switch was
       too weak at slow, -40 C and has been replaced by the load of finding 13.
     - access reads 1 kohm after 300 ohm and 800 ohm after 300 ohm and after an open fuse; the
       mc trip comes from a DC sweep, so it does not depend on history.
   * - 7
     - The access time follows the clock, so a slow clock misses 20 ns.
     - medium
     - clk is specified at 50 MHz with 45 to 55% duty; a slower clock reads correctly with a
       longer access time.
     - access bench makes ren, wl and sae with the co-simulated sequencer from one 50 MHz clock.
   * - 8
     - The only 0.9 V run of the gates could not see a wrong read, because all-300 ohm fuses
       give the reset value of q.
     - medium
     - The pattern and its complement are read through the synthesised netlist at slow.
     - make gates checks every row and done of both walks. doc/gates.rst records its run on
       the flow's final netlist, which passed with 0 misreads.
   * - 9
     - A missing or late ibias still ends with done.
     - medium
     - ibias within 20% and valid 100 ns before rst_n release is a port requirement. VC now
       stays biased while ren is low and charges once, at power-up, through the 1 pF MIM.
     - make threshold, recorded in doc/threshold.rst. With ibias on time every read at the
       limits stayed right at every corner, -40 C and 105 C and 8 to 12 uA. With ibias late
       four of 30 runs misread or failed, all at -40 C.
   * - 10
     - The mirror-well fault would not fail access_time.
     - medium
     - The planted fault ties the mirror's well to vdd and is caught by the own row mirror_vsg.
       With these sizes the plain well raises VSG from 0.43 V to 0.51 V, which the plan's
       0.62 V would pass, so the row is set at 0.50 V.
     - own row mirror_vsg at slow; fault tests/faults/mirror_well_on_vdd.patch.
   * - 11
     - The open fuse passes 0.1 V inside the ibias tolerance. VC follows ibias through the
       replica rppd and the diode, so at 12 uA the first cut's open fuse saw 0.101 V at fast,
       105 C and 0.106 V at slow, 105 C.
     - high
     - The replica rppd is 1.5 kohm instead of 4.1 kohm, which holds the bitline near 38 mV at
       the trip and lowers its slope to ibias. The worst selected-fuse voltage is 88 mV (tt,
       105 C, 12 uA), inside the 90 mV budget.
     - own row fuse_voltage_bias: access bench at every corner, -40 C and 105 C, ibias 8 and
       12 uA.
   * - 12
     - Once drawn, a circuit fault no longer reaches what is simulated. With sense_core on its
       layout, a patch of the mirror cell alone leaves the extracted core as it was, so
       mirror_vsg still passes and only LVS fails.
     - high
     - The mirror-well fault patches the cell and layout/sense_core.py alike and redraws the
       GDS in its build step. In the drawing the mirror pair gets a well of its own with a tie
       under its vdd rail, and the input pair keeps the vg well, so LVS still matches. On the
       extracted core it gave mirror_vsg 0.507 V against 0.50 V at slow, -40 C.
     - [[fault]] tests/faults/mirror_well_on_vdd.patch, failing spec:mirror_vsg of
       signoff/otter_fuse.toml on the extracted core. The reference fault
       (tests/faults/reference_rppd_half.patch) patches the cell, which the drawing reads, and
       redraws; the model's block runs read the extracted core and its own row model_trip
       fails.
   * - 13
     - The equaliser cannot reach 20 mV of residue at slow, -40 C. Both switch devices sit at
       their threshold at mid-rail and carry half of Iref - Icol while the row is selected, and
       a switch strong enough would load X.
     - medium
     - The equaliser is removed. Without it an 800 ohm read after 300 ohm and one after an
       open fuse differed by 41 mV in X - VG at the strobe (slow, -40 C), so an rppd of about
       44 kohm from X to VG now brings the time constant of X near 2 ns. It carries no current
       at the trip. The two reads differ by at most 5.8 mV.
     - access bench reads 800 ohm after 300 ohm and after an open fuse and prints history_mv;
       own rows read_history (at most 20 mV) and access_misreads at every corner, -40 C and
       105 C, ibias 8 and 12 uA.
   * - 14
     - Neither common-centroid row can be drawn as first written. Single mirror fingers in ABBA
       put M1's drains at both ends, and a clamp pair that shares no terminal shorts two nets at
       every A-B boundary of one diffusion.
     - medium
     - The mirror is one row of 34 fingers of 6.25 um: sixteen pairs around their own drain in
       ABBA order, the row starting and ending on a vdd strip, with a dummy finger beyond each
       end whose gate and strips are on vdd. The clamp pair is eight two-finger islands in
       ABBA ABBA, each around its own drain, with a dummy finger on vss between islands and at
       both ends.
     - lvs of signoff/sense_core.toml (match); every bench of signoff/otter_fuse.toml,
       mismatch_reads and offset_sigma included, simulates the extraction.
   * - 15
     - The drawn core's configuration has one main-function row only, where the specification
       asks for one at typical and one at every corner.
     - wrong
     - None. read_typical and read_pattern of the whole circuit are those rows, and they
       simulate the extracted core. The core's own configuration holds core_reads on the block
       alone, at every corner.
     - read_typical and read_pattern (signoff/otter_fuse.toml); core_reads
       (signoff/sense_core.toml).

   * - 16
     - The model's agreement is judged on the access time, which is mostly the half period from
       the wordline to the strobe. The model takes that from the sequencer's RTL, so at slow a
       decision time wrong by 60% (2 ns of 3.2 ns) would still pass 15% of 13.2 ns.
     - medium
     - make model also prints the worst decision time, strobe to dout, on the model and on the
       transistors, and the own row model_decision holds their difference to the same 15%.
     - own row model_decision at every corner (bench model).
   * - 17
     - wl_supply's VDD switch is off in every read with vprog up. With its well at the higher
       supply it sees 2.1 to 2.7 V of reverse body bias at VSG 0.9 V and carries femtoamperes
       at slow, -40 C, so vwl stays unpowered and every row reads open.
     - high
     - The VDD switch has its well on vwl, its own higher terminal in both modes; the vprog
       switch has its well on the higher of vprog and vwl, and each switch that is off has its
       gate at its higher terminal. The row drivers' wells are on vwl. The well of the vprog
       switch needed a third switch, on with the vprog switch, because with vwl equal to vprog
       in program both cross-coupled well switches are off.
     - own rows access_misreads_vprog and access_time_vprog (access bench at slow with vprog at
       0, 3.0 and 3.6 V); [[fault]] tests/faults/wl_supply_well_on_vprog.patch, the VDD
       switch's well on vprog, fails access_misreads_vprog.
   * - 18
     - One level shifter cannot flip at vprog 3.6 V and also switch fast at 0.9 V, so rows
       overlap at the strobe, and an access time taken from the gate's 50% point would shorten
       as the wordline slows.
     - high
     - Both read edges of g_k come from VDD-domain signals: an lv switch under an hv cascode
       pulls the output PMOS's gate down, wl pulls it up through a switch that is on only in
       read, and an lv switch under an hv cascode pulls g_k down. A rising wl acts one
       inverter later than a falling one, so the rows do not overlap at any corner without help
       from the sequencer. The shifter flips only in program. The access time runs from the
       clock edge that launches wl[k].
     - access bench prints t_access_ns from the launching clock edge, gate_rise_ns (to 95% of
       vwl) and row_gap_ns; own row row_gap (at least 0 at slow, vprog 0 and 3.6 V); the
       access bench reads 1 kohm after 300 ohm.
   * - 19
     - Sixteen sense slices on one VG read each other's data through their X loads.
     - high
     - The array will be read column by column through the one sense core, with each column's
       Mi as its column select. Nothing of the array is built yet.
     - none yet; the array's read bench with the two failing patterns comes with the array.
   * - 20
     - Sixteen slices would break the supply-current limit, at least 1.8 mA against 560 uA.
     - high
     - The column-serial read of finding 19. Nothing of the array is built yet.
     - none yet; supply_current of the array comes with the array.
   * - 21
     - The program benches cannot fit the 30-minute CI: a whole-circuit run of about 280 cycles
       costs at least 240 s, and the program rows ask for 40 runs.
     - medium
     - The program bench links a build of the sequencer with PROG_CYCLES = 10 and a bench fuse
       that opens at 1.2 nC, 75% of that pulse at 8 mA. The full 250-cycle program is make
       program, outside CI. The mc deck was shortened first (four row drivers for the rows it
       reads, a 21-point sweep, 1 ns steps), and every deck runs at the kit's default reltol of
       1e-3 with KLU.
     - CI time in the README; doc/program.rst, the record of make program.
   * - 22
     - The program current leaves its window over mismatch. The header mirrored the clamp
       bias's 2 um2 diode, so one sigma of its threshold moved the current 3.6%, against
       nominal margins of 2.1% (8.17 mA at slow, -40 C, 8 uA, 300 ohm) and 2.2% (15.65 mA at
       fast, 105 C, 12 uA, 100 ohm); 100 samples put 21 under 8 mA and 16 over 16 mA.
     - high
     - The header has its own reference in program, two stacks of eight 160u/1u lv NMOS on
       ibias, then a 1:5 PMOS stage, a 1:8.2 NMOS stage under the hv cascode and a 1:30 hv
       PMOS mirror of 3600u, which stays within 5% of saturation with 0.42 V across it. The
       gain is about 1050 times ibias, so the window's centre sits between the two ends.
     - bench program_mc, rows program_mc_low and program_mc_high (200 samples each, every
       sample 8 to 16 mA); the program bench's program_current over 40 runs.
   * - 23
     - The overstress margins are under 5%, and CI does not see the worst lv event: in program
       wl's rising edge coupled through xau's gate into p and kicked the lv input inverter
       below vss (1.429 V in the full-length program at fast).
     - medium
     - wl drives only a local inverter, the level shifter's inputs are hv NMOS driven from the
       VDD domain, and xau sits on vwl's side with its gate on the local wld, so in program p
       hangs on xae, whose gate is static. The posts print the worst device, its terminals and
       the time.
     - program_overstress_lv and _hv at every corner, -40 C and 105 C; make program at slow,
       fast and fast, -40 C (doc/program.rst names the worst device of each run).
   * - 24
     - A reset during the pulse drives current from vprog into VDD: rd rose with vsel while the
       programmed row was still on, the read pull-down drew vwl down, and the VDD switch turned
       on before the vprog switch was off (4.4 mA peak, 21.5 pC at fast).
     - medium
     - rd is the NOR of vsel and mode, the mode inverter has its own select, held until a
       sense copy of the vprog switch shows it off, and mode follows vwl down, so the VDD
       switch turns on only with vwl under VDD. Into program, the vprog switch's gate is
       pulled down only once a sense copy of the VDD switch shows it off.
     - bench program_reset at fast and at sf with vprog 3.6 V, rows reset_reverse_current,
       reset_reverse_charge, reset_overstress_lv, _hv and reset_vwl_margin; rows
       program_entry_reverse_current and _charge on every program run.
   * - 25
     - vwl's return where vprog is high and VDD low was never run.
     - medium
     - Run; the return drains vwl with the same 60u NMOS, and no change of VWL_CYCLES was
       needed.
     - row program_vwl_margin, the program bench at slow and sf with vprog 3.6 V and VDD
       0.9 V.
   * - 26
     - The supply current lost most of its margin (521 uA at tt against 560 uA), from the row
       drivers' switched charge and the fight of each output stage with its read pull-down.
     - medium
     - The follower from VDD cuts the output PMOS's current within a few hundred picoseconds
       of a falling row, and the output stage is smaller (160u PMOS, 240u cascode, 48u lv
       switch), so the charge a read draws fell from 4.5 pC to 2.7 pC in a bench of three
       drivers.
     - supply_current at tt. The split of the current by block is not built (pending row
       supply_breakdown).
   * - 27
     - CI no longer fits a smaller machine: 52 min and 313 CPU minutes on 8 cores.
     - high
     - Mi, Mir and Mbr drawn in 20 um fingers (50 extracted MOSFETs in place of 100); the
       sequencer's view without the cells on the IP's own pins; the mc bench with the wordline
       supply's and the header's read state, only the wordlines it reads, damped trapezoidal
       steps and its operating points straight to gmin stepping; the program bench's rows 4 to
       15, which it never raises, in one driver of m = 12; decks with the co-simulated
       sequencer keep trtol 7; the model's block runs at 0.1 ns and 5 ohm steps, and its trip on
       a DC bench of its own, so the reference fault no longer reruns the model's whole run at
       five corners one after another; program_mc with only the clamp bias and the column
       switch of the sense core; no access run made twice where an own row caused it; pytest on
       every core.
     - .ci/run prints its wall and CPU time; the README's Run time table. The fresh-clone run
       of commit 0a13476 took 28 min 40 s and 197.1 CPU minutes.
   * - 28
     - The row gap is held only at slow, and is 0.31 ns at fast.
     - medium
     - The row driver's second inverter has a weak PMOS, so a row turns on late and off early.
     - row_gap at every corner, -40 C and 105 C, ibias 8 and 12 uA; row_gap_grounded at every
       corner with vprog at 0; row_gap_vprog_high at slow with vprog 3.6 V.
   * - 29
     - The array's supply current would be about 720 uA at tt, 1.2 V, against 560 uA. 240 more
       shadow bits on a free-running clock add about 258 uA, and the 16-fuse row driver scaled
       to sixteen gates takes 40 pC a row edge.
     - high
     - The shadow register's clock is gated by row (sixteen sg13g2_lgcp_1, each open only in
       its row's column cycles). array_row_driver is sized for the 20 ns row cycle: 12.6 pC a
       row edge at tt on its cell bench, against 40 pC.
     - The array's supply bench, array_supply, on the array with its sequencer on the kit's
       transistors (make array-supply, recorded, see the README's Run time); the sequencer's
       bench counts each row clock's edges in a walk (array_logic_bench).
   * - 30
     - The array's benches cost tens of CPU minutes where CI lands, and CI used 195.5 of its
       200.
     - high
     - The benches simulate the core's netlist with its parallel fingers merged (144 MOSFETs
       become 43, the lv fringe restored by capacitors), checked against Magic's on the access
       bench at slow and fast. The array's CI benches are a two-row walk with lumped rows and a
       short access bench driven on the sequencer's timing.
     - .ci/run prints its wall and CPU time; the README's Run time table. The offset on the
       merged netlist against Magic's over 200 mc samples (make offset-netlists,
       doc/offset_netlists.rst), and the reduced array against the whole one on the same walk
       (make array-compare, doc/array_reduced.rst).
   * - 31
     - An array supply bench built like the 16-fuse one would run about 50 minutes.
     - medium
     - The fifteen idle rows' bits are static with the row-gated clock, so they can be lumped,
       and the supply is averaged over one row cycle and its column cycles.
     - array_supply, the fifteen idle rows' bits lumped, averaged over one row cycle and its
       sixteen column cycles (make array-supply).
   * - 32
     - The plan's row-edge charge counted the gates alone.
     - low
     - The driver's own charge is in the budget, and the driver is sized for the row cycle.
     - array_vwl_strobe and array_vwl_strobe_grounded, vwl at the first strobe of each row on
       array_access at every corner.
   * - 33
     - A shared mirror diode cannot feed sixteen outputs spread across the array, because the
       1:30 mirror loses about 0.7% of its current for each mV under the diode's source.
     - high
     - The outputs stand in one bank beside the diode on its own vprog node, each fuse line
       runs from there to its column, and the wire resistances from a floorplan are resistors
       in the schematic.
     - array_program_current_low and _high at the far column with the wire resistors of
       cells/program_wires.spice in, and 200 mismatch samples at each end of the window in CI
       (array_program_mc_low and _high).
   * - 34
     - The program address and the shadow register's index were transposed, so 240 of 256
       addresses would blow a fuse other than q[addr].
     - medium
     - q[16c + k] holds fuse (k, c), so q[addr] is the fuse that addr programs and column 0 is
       q[15:0].
     - array_logic_bench: the array sequencer's bench around the array's model programs 0x01
       and then 0x10 and checks that only q[1] and q[16] change, then programs every other
       address and checks after each that only q[addr] changed. The planted fault
       tests/faults/array_address_transposed.patch, the shadow index transposed, fails it.
       array_read reads q[16c + k] on transistors, array_program programs addr 0xF1 and reads
       the blown fuse into q[241], and the model's walk (array_model) reads a pattern that a
       transposed q misreads.
   * - 35
     - No array bench runs the reset, supply-order and vwl-return rows that the array changes.
     - medium
     - array_program_reset and array_vprog_first on a reduced array, and vwl_margin in
       array_program, with a design target of 30 ns.
     - array_program_vwl_margin (sf and slow, vprog 3.6 V) and _low (slow), the reset in the
       pulse (array_reset rows, fast and sf with vprog 3.6 V) and vprog before VDD
       (array_vprog_first rows, every corner), all in CI.
   * - 36
     - CI's CPU time has no room for the array's remaining benches on a slow machine: the same
       code took 81.8 and 99.5 CPU minutes on two machines, and an earlier commit 98.7 and
       195.5.
     - high
     - CI's CPU time, measured where it lands, stays at most 1.1 times that of commit b596600
       run the same way on the same machine. array_read reads one walk a corner, the reduced
       array's idle column outputs are one device each, and what does not fit is a recorded
       make target.
     - .ci/run's printed wall and CPU time beside b596600's on the same machine, in the
       README's Run time section.
   * - 37
     - The program pulse started one cycle after the programmed row, while sixteen gates take
       the row to 95% of vprog 38 to 60 ns after wl.
     - medium
     - The program sequence has ROW_TO_PULSE, the cycles from the row to the pulse: 1 for the
       16-fuse IP and 4 (80 ns) for the array, where the row reached 95% of vprog 60.0 ns and
       61.1 ns after wl at slow with vprog 3.0 V and 3.6 V. The program bench prints the
       largest current over the pulse and its settling time beside the settled figures.
     - array_program_peak and array_program_settle; row_to_pulse_ns printed by array_program.
   * - 38
     - array_access never timed the first read of a row, because its reads did not move dout
       after a row cycle and park's fall.
     - medium
     - The access bench's fuses make every read move dout, the first of each row included,
       with 1 kohm after 300 ohm and 300 ohm after an open fuse kept.
     - array_access_time at slow.
   * - 39
     - Margin trips held as absolute resistances leave a 10% limit at slow and fast, where the
       normal trip is 598 to 619 ohm and 483 to 490 ohm, and a bracket fuse misreads.
     - high
     - Each margin trip is held as a ratio to the normal trip of the same run, with absolute
       guards and bracket fuses at 1.1 times the run's own trip.
     - Not built: the margin reads are later work. The margin trip rows of the read bench come
       with them.
   * - 40
     - A 1.1 times guard band cannot give zero misreads over mismatch, about 13 to 20 of 200
       samples at the margins.
     - high
     - Misreads at a margin are held at the corners only, and over mismatch each sample's three
       trips from DC sweeps, holding their ratios.
     - Not built: the mismatch run's margin ratios come with the margin reads.
   * - 41
     - Nothing paid for the margin benches' CPU time, about 30 CPU minutes of verify runs and
       28 of margin offset samples.
     - high
     - The pulse count, the fuse that never opens, margin 11 and err are the logic bench's, one
       second-pulse case runs for each IP at one corner, and the margin trips over mismatch come
       from two DC sweeps in each existing mc sample.
     - Not built: .ci/run's CPU time beside b596600's when the margin benches land.
   * - 42
     - A retry pulse cannot reach 8 mA in a partly opened fuse, and the bench fuse that steps
       from 100 or 300 ohm to 3 kohm never shows it.
     - medium
     - A retry is stated as limited by vprog, and the second-pulse bench fuse steps to about
       600 ohm after its first pulse.
     - Not built: the verify benches of both IPs come with the program verify.
   * - 43
     - vwl within 5% of VDD allows a trip error as large as margin 0's guard band.
     - medium
     - vwl within 0.5% of VDD at every margin and verify strobe.
     - Not built: vwl at each margin and verify strobe comes with the margin reads.
   * - 44
     - CI's CPU budget does not close once the rows that had left CI come back: about 38 CPU
       minutes of returning runs against a budget already spent, with the levers tried giving
       0 to 3% each.
     - high
     - Every returning row runs in CI again, paid for by leaner decks, each timed against its
       earlier version: windows that end after the last figure that a row reads, idle rows,
       selects and outputs held as one device or by a held node, the header's read state in
       one output, and the array's supply bench on a view of the sequencer that keeps on
       transistors only the cells that its window switches, on the read bench's reduced array
       (521.6 uA, against 524.3 uA of the whole array on the whole view). The configurations
       run one after another, because two at once cost about 12% more CPU a run.
     - .ci/run's CPU time beside that of b596600 on the same machine, each pair of runs in the
       README's Run time, with each returning run set against the savings bench by bench.
   * - 45
     - The returning supply row breaks the 30-minute wall, because make check ran the three
       configurations one after another and array_supply was a single run of about 24 minutes.
     - high
     - array_supply's row reads the lean bench, whose single run took 182 s of CPU, and
       make check runs the array's configuration first, so that its longest single runs start
       early. Two configurations at once on every core would share the cores better, but cost
       about 12% more CPU a run in a test of the mc bench, so they run one after another.
     - .ci/run's wall time in the README's Run time.
   * - 46
     - park stays on in the canary cycles, so the array's canary 1 would read 0 in every walk.
     - medium
     - Not built: the canaries belong to the read integrity, which is later work, and park's
       state in their cycles comes with them.
     - The err rows of both IPs, with the read integrity.
   * - 47
     - Canaries read at the end of the walk cannot see a late bias, whose first reads trip at
       up to 1481.8 ohm.
     - medium
     - Not built: the order of the canary reads comes with the read integrity, which is later
       work.
     - A row of each IP with ibias stepping on with ren, with the read integrity.
   * - 48
     - The column select's delayed enable en was kicked to 1.74 V at fast, -40 C through the
       NAND's en gates, while the PMOS that held it also set the delay, so neither a stronger
       holder nor more capacitance on en could mend it alone.
     - medium
     - The delay sits on a node of its own behind the NAND's pull-down stack, and a strong
       inverter drives en into the NAND's gates, with its en NMOS halved to 2u. In the array's
       program run at fast, -40 C the selects' lv devices reach 1.363 V, where the first cut
       gave 1.79 V.
     - array_select_stress (every lv device of every select, at most 1.45 V), array_column_gap,
       make array-mc's 40 samples at fast, 105 C with the column gap (doc/array_mc.rst), and
       the planted fault tests/faults/column_select_make_before_break.patch, caught by
       array_column_gap.
   * - 49
     - array_program_vwl_margin read its worst case at sf with vprog 3.6 V, where a run at
       slow, -40 C, 8 uA and 300 ohm with vprog 3.6 V gave 32.9 ns against 62.7 ns.
     - medium
     - The row runs at slow with vprog 3.6 V as well as at sf.
     - array_program_vwl_margin at sf and at slow, vprog 3.6 V.
   * - 50
     - The whole walk of the array at slow stopped with a timestep too small on another set of
       words, in the SR latch's flip after a clear decision.
     - medium
     - The walk deck first set a breakpoint 1 ns after every falling clock edge. That breakpoint
       only restarts the step, which doubles again before the latch flips (finding 56), so the
       walk now holds the decision step that every deck strobing the core holds.
     - make array-walk at tt and slow on word set 0 and at slow on two sets of random words
       (doc/array_walk.rst), every run through to done with 0 misreads, with the decision step
       in place of the breakpoint.
   * - 51
     - A layout key alone leaves most benches on the schematic: the CI benches build their
       columns from reduced copies that tests hold equal to the schematics.
     - high
     - Mended for the array and the switch, not for the 16-fuse column. The array lists the
       drawn bit column, column switch, column select and column program cell, and its reduced
       views (the lumped rows, the idle column outputs, the drawn resistance of rows 0 and 1) are
       written by otter_fuse/views.py from the merged extractions. The 16-fuse IP lists the
       drawn switch, but keeps the schematic column and header output: the drawn drains and the
       header's drain bus put about 2 pF more on bf, and the read history came to 30.5 mV
       against 20 mV even after the strips were tapered (doc/failures.rst, Drawn column in the
       16-fuse read).
     - The array's CI rows on the drawn cells; tests/test_views.py and the views' tests in
       tests/test_array.py, one of which refuses a view whose devices differ from the netlist;
       the access and mc runs at slow recorded in doc/failures.rst.
   * - 52
     - The header output's source path had no drop budget, and the cell's row could not see it.
     - high
     - The sources climb via columns to a TopMetal1 plate over the row, fed at its middle:
       0.049 ohm at wcs, 0.79 mV at 16 mA on average and about 0.97 mV at the farthest finger.
       The drawn resistances are worked out from the drawn widths, lengths and cuts, and the
       cells' own benches read them as resistors (the bit column's as a ladder that its layout
       script writes), and so does the array, whose fuses hang from the ladder's landings.
     - header_current on the drawn header output at every corner (8.57% of window margin at
       slow); column_reads through the bit column's ladder; README, Drawn column cells.
   * - 53
     - The finger merge folded the nine header outputs into one length draw.
     - medium
     - The header output's layout script writes a map of each device's finger x range, and the
       merge groups Magic's fingers by their place in the row, so the merged netlist keeps nine
       devices, each with its own draw, under LVS. The array's program mismatch rows run on the
       drawn column program cell, and so on the nine drawn outputs; the 16-fuse IP's run on the
       schematic header.
     - LVS of the header output's and the column program cell's configurations on the merged
       netlists (make program-cells, doc/program_cells.rst); the grouped merge's cases in
       tests/test_fingers.py.
   * - 54
     - The plan's current a finger was half the strap current of a shared strip.
     - medium
     - Each shared strip of a bit device is taken at 1.6 mA at its exit, with Metal1 at 0.61 um
       and Metal2 and Metal3 at 0.59 um, the widest that the kit's spacings allow, over the half
       of the device next to the exit. The far half carries at most 0.8 mA and is 0.30 um on all
       three layers (0.74 mA/um on Metal1, 0.97 mA/um above), which took the drains' wiring
       capacitance from 118 to 69 fF. No drawn width in the 16 mA path is under the kit's DC
       figures.
     - README, Drawn column cells, current density.
   * - 55
     - The drawing added CPU time and named no saving.
     - medium
     - Partly mended. The mc, core, array_mc and the cells' own benches hold the sequencer's sae,
       wordline and select buffers as sources through their output impedance, which took 13 to
       17% off each mc and array_mc run and paid for three of the five cell configurations. The
       array's benches on the drawn cells take 5 to 18% more CPU time a run, and no saving is
       named for them yet. Three pairs of runs of this work came to 1.065, 1.012 and 1.131 times b596600,
       and one with the header output's and the column program cell's configurations in CI to
       1.184 times, so those two run in make program-cells.
     - the pairs of fresh-clone .ci/runs against b596600 (README, Run time); make program-cells
       (doc/program_cells.rst).
   * - 56
     - The mismatch decks finished every sample only on the seeds that CI runs. On other seeds
       mc samples at slow stopped with a timestep too small 1.5 to 2.1 ns after a strobe, on the
       SR latch's nodes, and one array_mc sample 1.7 ns after a strobe, on ibias.
     - high
     - The cause is in the step control, not the circuit. The kit's charge tolerance of 1e-14 C
       is more than the whole charge of a core node of a few fF, so the step doubled through the
       StrongARM's common-mode rise, up to the deck's largest, and a step offered across the
       latch's flip failed Newton, whose retries all started from the failed iterate. From the
       last point before a stop, a forced step of up to 0.75 ns ran through. Every deck that
       strobes the core holds benches/decision_step.spice, which copies the cubes of the
       StrongARM's output split and of the latch's q - qb onto 10 pF each, so the truncation
       error holds the step near a third of a regenerating loop's time constant while the
       decision moves, wherever it falls. The mc bench, whose largest step was 1 ns, holds its
       steps to 0.6 ns as well, because a sample at 0.8 V stopped on a 1 ns step with no flip.
       A breakpoint after the strobe, plain copies of the differences and the cubes alone were
       tried first and each still let a sample stop (doc/failures.rst).
     - make mc-seeds (doc/mc_seeds.rst): mc at slow, -40 C and 105 C, 0.9 V and 0.8 V, and
       array_mc at slow, -40 C and 105 C, 200 samples each on three unused seeds, all 3600
       samples run to their end with 0 misreads at 0.9 V; make array-walk on its three word sets;
       tests/test_decision_step.py holds the step in every deck that strobes the core.
   * - 57
     - At slow, VDD 1.32 V, -40 C, array_program at 12 uA and 100 ohm gave 1.384 V on a column
       select's en inverter NMOS, where the select's row read 1.363 V at fast, -40 C.
     - low
     - That run joins the rows as array_select_stress_slow and array_program_overstress_lv_slow.
       The select reads 1.384 V there, 0.3% over the 1.38 V design target and 66 mV under the
       1.45 V limit, on the en node that the fall of col kicks above VDD, which the select's 8u
       hold PMOS holds least at ss. The lv devices that see vprog read 1.370 V there, on
       wl_supply's xpp1.
     - array_select_stress_slow and array_program_overstress_lv_slow at slow, 1.32 V, -40 C,
       12 uA, 100 ohm.
   * - 58
     - array_program at slow, VDD 1.32 V, 105 C, 8 uA, 300 ohm stopped in its post with too few
       points in the 5 ns before the fuse opens, so none of that run's program rows was
       measured.
     - medium
     - The settled current is the mean of the trace over the 5 ns that end at the last point
       before the opening, read as straight lines between points with both ends interpolated,
       so it needs no count of points. The current into VDD at entry and at reset is taken over
       its window the same way.
     - array_program at slow, 1.32 V, 105 C, 8 uA, 300 ohm, run by signoff sim in this work,
       which reads 8.54 to 8.71 mA and every other program figure; tests/test_array_program.py
       with a record of one point in that span.
   * - 59
     - The 16-fuse read was strobed while X was still falling: at slow, 0.9 V, -40 C the 300 ohm
       read's VG - X just before its strobe was 39.9 mV in the mean with 9.6 mV sigma over
       CI's 200 samples.
     - high
     - Not mended. make read-lift puts most of the lost margin on the gap between rows, in which
       bl and X rise with no fuse on bl, and the same lift carries the 800 ohm read after the
       300 ohm read, whose settled margin is 41.5 mV in the mean with 9.3 mV sigma. Three
       attempts (an ideal equalizer of X to VG, a faster row, both) each moved margin from one
       read to the other, and a fourth, the equalizer on the kit's devices, cannot conduct at
       X's mid-rail level (doc/failures.rst, Settled read), so margin_300 stays in
       signoff/pending with its figure.
     - margin_300 and margin_800 on the mc bench's 200 samples at slow, 0.9 V, -40 C and
       105 C; make read-lift (doc/read_lift.rst); make mc-seeds with both margins on its three
       seeds (doc/mc_seeds.rst).
   * - 60
     - A legal clock duty put the strobe on the falling X: at 45% duty the 300 ohm read's VG - X
       9 ns after its edge was 5.0 mV in the mean, and no bench ran another duty.
     - high
     - The mc and array_mc benches strobe 9 ns after each row or select edge (45% duty). There
       mismatch_reads, programmed_800 and array_mismatch_reads still read every bit right, and
       margin_300 reads -28.0 mV less three sigma at -40 C. No strobe from 8 to 17 ns after the
       edge meets both margin rows on this core. A core with the clamp pair at four times its
       area meets them from 12 ns, a clock of 60 to 66% duty at 50 MHz, which was not built
       (doc/failures.rst, Settled read). The access benches'
       split into 55% for the access rows and 45% for the rest is not built
       (signoff/pending, settled_read_duties).
     - mismatch_reads, programmed_800, margin_300, margin_800 and array_mismatch_reads at 45%
       duty; the strobe sweep of doc/failures.rst (Settled read, no clock duty reads both
       margins).
   * - 61
     - The 0.8 V rows and the mend cost CPU time that no saving pays.
     - high
     - No device was added to any CI deck. The mc deck moved its strobes and writes one more
       column; its run count and length are as before.
     - The Run time table of the README, with the pairs of runs against b596600.
   * - 62
     - X's rise is not the row gap alone, and park cannot serve the 16-fuse walk.
     - medium
     - make read-lift split the rise: held until row 1 conducts, row 0 cut bf's bump from
       21.9 to 6.0 mV at -40 C, so the gap makes about three quarters of it and the rising
       gate's charge the rest. Park was not used; a switched load on bl through the gap, a
       study beside the attempts, cost the 800 ohm read its lift.
     - make read-lift (doc/read_lift.rst).
   * - 63
     - The margin's zero is not where the read flips, and the hard programmed read is not the
       first.
     - medium
     - margin_800 is taken on the 800 ohm read after the 300 ohm read. make read-flip finds the
       nominal 300 ohm read's flip on the mc deck's own timing at 436 ohm with the margin at
       -46 mV at -40 C, at 512 ohm and -10 mV at 105 C, and at 297 ohm at 0.8 V, 105 C, where
       the 300 ohm read already misreads.
     - make read-flip (doc/read_flip.rst).
   * - 64
     - At 0.8 V the array's row is not up at its first select, and its mismatch bench has no
       row drivers.
     - medium
     - Not built: rd_wait, which holds the row cycle as well as the column reads, is later work,
       and so are the array's 0.8 V row on array_access and array_mc's rows reshaped from the
       driver's 0.8 V edges.
     - array_access at 0.8 V with rd_wait = 1, printing the fuse current at each first select,
       with rd_wait.
   * - 65
     - The lv stress at slow with a high supply is worst when hot with vprog high: 1.388 V from
       drain to gate of wl_supply's xpn2 at slow, VDD 1.32 V, 105 C, 8 uA, 300 ohm, vprog 3.6 V.
     - low
     - The design target is missed there and the limit met. array_program_overstress_lv_slow's
       reason and the README name that condition and device; the row keeps its run at -40 C.
     - array_program at slow, 1.32 V, 105 C, 8 uA, 300 ohm, vprog 3.6 V, run by signoff sim in
       this work.
   * - 66
     - The strobe came 0.22 ns sooner after its row than the clock's high time on the kit's
       transistor cells at slow, 0.9 V, -40 C, because it was gated from the falling edge while
       the rows came from flops. With ibias at 8 uA, vprog grounded and 45% duty the 300 ohm
       read after an open fuse then misread in 1 of 200 samples.
     - high
     - Both edges of sae come from flops, one on each clock edge, so the strobe carries a
       flop's delay as the rows do, and comes 0.09 ns later than the high time at the least.
       The 200 samples read every bit right, at a margin of -22.9 mV mean and 9.0 mV sigma.
     - reads_after_open on the mc bench at the skew that make gates measures
       (benches/sequencer_skew.spice); the gates bench's delays (doc/gates.rst).
   * - 67
     - reads_after_open adds 200 mc runs, about 4.3 CPU minutes on an idle core, to a CI whose
       CPU time was already over 1.1 times b596600's in one pair of three.
     - high
     - The supply bench reads the window view of the sequencer, as the array's does (64 s of
       CPU against 212 s a run, 0.6% under the whole view's current); a run with reads=2 leaves
       out row 2's driver, which it never raises (0.90 times the CPU of a sample); the posts'
       cases run their posts in the pytest process (254 s against 346 s of CPU on four workers).
       The three pay for all but about 20 s of the row.
     - The bench-by-bench table and the pairs of runs beside b596600 in the README's Run time;
       make supply-whole for the whole view's current.

Changes to the plan
-------------------

- clamp_bias has a vdd port for its ren inverter, and VC is no longer held at vss while ren is
  low. Through a series switch VC took 30 ns to settle from 10 uA, and X's swing kicked it
  through the clamps' Cgd. It is decoupled by 1 pF instead, and the bleeds are switched by ren
  so that nothing but ibias flows while the read path is off.
- clamp_pair has a ren port for the two bleed switches.
- sr_latch has a ren port. The latch powered up in its metastable point, so ren low clears it
  and the first read starts from 0.
- q reads zero until done, as the ports of the IP say, rather than filling row by row.
- The X-to-VG equaliser and its enable logic are removed, so mirror and strongarm lose their
  eq and eqb ports. An rppd of about 44 kohm from X to VG in the mirror cell takes its place.
  The equaliser's residue budget gives way to the access bench's history figure, held at
  20 mV, and the access bench reads 800 ohm after 300 ohm and after an open fuse.
- The replica rppd of clamp_bias is 1.5 kohm, so the clamps hold the bitline near 38 mV at the
  trip rather than 50 mV, and Iref with the bleed is about 100 uA at tt instead of 129 uA.
- The core is drawn (layout/sense_core.py) and every bench of the whole circuit simulates its
  extraction. The six cells lost their wire loads, which the extraction now supplies. The
  drawing reads its device sizes from the cells.
- The mirror pair is drawn as sixteen fingers of 6.25 um a device, so the cell says ng=16.
- The 44 kohm X load is drawn as ten strips of 8.65 um in series above the clamp pair.
- The model's X relaxes with RX CX rather than ramping without end, because the 44 kohm load
  and the mirror's output resistance bound X near the trip (RX is about 18 kohm at slow,
  -40 C). Its StrongARM has T0 and TAU for each sign of dV, and its clamp a resistance RCL
  from bitline to column current, all taken from block runs.

Changes for the programming path
--------------------------------

- The row selects are hv bit devices of 200u/0.45u that serve read and program. The 16u/0.13u
  lv selects and the replica select of the reference leg are gone.
- sense_core's outward port is bf. Mi (400u/0.45u) sits between bf and the clamp's bitline bl
  in the new cell column_switch, and the reference leg is Mir, the 550 ohm rppd and Mbr.
- The X load is 22 kohm, half of the first cut, because the hv wordline rises up to 5 ns after
  its clock edge at slow, -40 C and leaves X less time to settle before the strobe.
- wl_supply exports rd, high in read, which gates the row drivers' read pull-downs.
- prog_header has ren, vsel and vwl ports: ren and vsel hold the fuse line at vss while
  neither a read nor a program is on, and vwl feeds the replica stack of its cascode.
- The sequencer has prog, addr[3:0] in and vsel, pulse out, and the model has the program mode.

Changes for the array
---------------------

- Mi has left the sense core, whose outward port is bl again. The 16-fuse IP keeps one
  column_switch between bl and its column's bf, outside the core, and the array has one
  column_select a column. The core is drawn once without Mi and serves both IPs.
- column_select is the column_switch device under a local driver whose turn-on waits for an
  enable delayed by a 0.7u/0.5u PMOS, while the fall of col turns it off at once.
- The array's sequencer has a seventeenth one-hot select, park, high whenever ren is and no
  column is. It holds bl on an rppd of the reference's size through its own column_select, so
  a row cycle no longer leaves bl at the clamp's unloaded level for the next read.
- The two sequencers share the reset synchroniser, the program request and sequence and the
  strobe through common modules, and the array's takes the clock gate of its rows from a
  module of its own. The array's sequencer also has
  pcol[15:0], the one-hot column of the programmed fuse while its row is on, for the column
  outputs of the header.
- The header is split into header_reference (the reference, the lv stages, the cascode, the
  mirror's diode and its off switch, and the hold NOR), which both IPs share, and
  header_output, the nine 1:30 output devices. The 16-fuse prog_header is these two and its
  fuse-line hold. Each column of the array has a column_program: a header_output whose gate is
  switched to hg by pcol and held at its source otherwise, and a fuse-line hold of its own on
  NOR(ren, pcol). The vprog, drain-line and vss wires are resistors in cells/program_wires.spice.
- The program sequence waits ROW_TO_PULSE cycles from the programmed row to the pulse.
- fuse_column takes its sixteen fuse values as instance parameters, by default the deck's
  rfuse0 to rfuse15, so each column of the array has its own.
