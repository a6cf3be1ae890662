Design failures
===============

Each failure met while the design was brought up, with its cause and the fix.

Circuit
-------

Clamp gate slow to settle
   VC reached only 0.40 V of its 0.48 V by the first strobe at slow, -40 C. It was fed through
   an NMOS enable switch with 0.42 V of overdrive, tens of kohm against 0.3 pF of clamp gate,
   from a 10 uA source. The switch was removed and VC now stays biased (see the next note).

Clamp gate kicked by X
   At fast, 105 C the open-fuse bitline reached 0.113 V against the specification's 0.1 V.
   Each swing of X coupled into VC through the clamp's Cgd and lifted it by 20 to 30 mV, which
   the 10 uA diode restored only slowly. VC now stays biased while ren is low, with a 1 pF MIM
   to vss, and the bleeds are switched by ren so that the read path still draws nothing but
   ibias when it is off.

Open fuse above 0.1 V
   With 2 kohm bleeds an open fuse saw 0.116 V at fast, 105 C. The follower carries about
   half the reference current there and sits in moderate inversion, so its source rose about
   60 mV from the reference point. The bleeds are now about 1 kohm and the clamps 48u/0.45u,
   which gives 88 mV in the operating point.

Sense latch metastable at power-up
   The operating point left the NOR latch at 0.36 V with both inputs low, so dout started
   undecided. ren low now clears the latch.

Mirror-well fault inside its row
   The plan bounds VSG(M1) at 0.62 V at slow, -40 C. The gm/ID tables give 0.53 V for a
   plain-well mirror of the same size, so the planted fault passed. The own row mirror_vsg is
   set at 0.50 V, which the body-biased mirror meets at 0.44 V.

Open fuse above 0.1 V at 12 uA
   With ibias at 12 uA, the top of its tolerance, the access bench gave 0.101 V across an open
   fuse at fast, 105 C and 0.106 V at slow, 105 C. VC is the replica diode's VGS plus the drop
   on the 4.1 kohm replica rppd, and both grow with ibias, so VC rose by about 17 mV from
   10 uA and the open bitline by about 13 mV. The replica was cut to 1.7 kohm, which gave
   87 mV at tt and slow, 105 C, 12 uA with the equaliser still in, and later to 1.5 kohm (see
   the last note). The bitline at the trip falls from about 46 mV to 34 mV at slow, -40 C.

Equaliser too weak at low supply
   At slow, -40 C the X-to-VG switch released the next read with X 105 mV below VG after a
   300 ohm read and 74 mV above it after an open fuse. Both switch devices sit at their
   threshold at mid-rail and carry half the difference of Iref and the column current, because
   the row stays selected while they conduct. The switch and its enable logic were removed.

Reads remembered the last bit
   With the equaliser removed, X - VG at the strobe of an 800 ohm read was 91 mV after a 300 ohm
   read and 132 mV after an open fuse at slow, -40 C (24 mV apart with the first cut's replica).
   X starts the two reads about 0.6 V apart and settles with a time constant near 3.7 ns, so
   10 ns of develop time left 7% of the difference.
   An rppd of about 44 kohm from X to VG brings the time constant near 2 ns. It carries no
   current at the trip, and the two reads now differ by 2.4 mV at slow, -40 C and by at most
   5.8 mV over the corners, temperatures and bias range.

Open fuse held high to the end of its read
   Without the equaliser, X and the open bitline no longer come down in the second half of the
   read, and the wordline swap adds about 4 mV at the end of the 98% window. With a 1.7 kohm
   replica that gave 90.0 mV at tt, 105 C, 12 uA, just above the 90 mV budget. The replica was
   cut to 1.5 kohm, which gives 88.2 mV there.

Slow decision above the trip
   On the extracted core the access run at slow, 0.9 V, -40 C gave 17.06 ns at 10 uA and
   18.23 ns at 8 uA, over the 15 ns budget, and at 0.8 V, -40 C 6 of 20 mismatch samples left
   dout undecided at the end of the first read. On a read above the trip inp is nearly off, so
   inn alone charged dn and outp, at VSG(M1) of about 0.42 V. The 4u/0.25u pair carried about
   4 uA there, outp rose at 0.2 V/ns, and the SR latch's 0.5u set input let qb fall only once
   outp was near 0.7 V. sae to dout took 7.1 ns on those reads and 2.9 ns on reads below the
   trip. The pair is now 16u/0.25u in eight fingers, the latch's set and reset inputs are 2u
   and the strobe inverter's NMOS is 2u. The extracted access run then gives 13.17 ns and
   13.63 ns, sae to dout takes 3.2 ns above the trip and 2.2 ns below it, and no 0.8 V sample
   is left undecided.

Wider cross-coupled NMOS slower
   With xlnn and xlnp at 2u instead of 1u the extracted access run at slow, -40 C gave
   13.36 ns against 13.25 ns. outp rises at the rate that the current of inn sets, so the
   added gate and drain load on outp cost more than the faster pull-down of outn saved. Both
   stay at 1u.

Reads wrong with ibias late
   In the threshold sweep with ibias stepping on only with ren, 20 ns before wl0, the second
   read after it misread 1 kohm at tt, -40 C, 8 uA and read 0 up to 1 Mohm at slow and sf,
   -40 C, 8 uA, and left dout undecided at slow, -40 C, 10 uA. We take the cause to be the
   charge of VC, whose 1 pF ibias alone charges (0.48 V takes about 60 ns at 8 uA), so both
   clamps are still weak 40 ns after ibias. VC was not probed in these runs. No fix was made,
   since the ports ask for ibias 100 ns before reset is released, and a bias-present flag is
   later work (Design review of the first plan, finding 9).

Programming path
----------------

Header first stage squeezed at slow
   The first cut gave 5.6 mA into a 300 ohm fuse at ss, -40 C, against 8 mA. Its enable was an
   hv NMOS gated from the VDD domain, under which the lv mirror kept 0.12 V of drain at 0.9 V.
   The enable became an lv switch under an hv cascode whose gate sat at VDD, and the first
   stage ten copies of the clamp bias's diode.

Program current outside its window at both ends
   With the cascode's gate at VDD the program bench gave 7.68 mA at slow, 105 C, 8 uA, 300 ohm
   and 16.11 mA at fast, -40 C, 12 uA, 100 ohm (extracted core). The mirror's drain sat at
   0.16 V at ss, -40 C, which cost 20% of the first stage's current, and near 0.6 V at ff,
   which added channel-length modulation. The cascode's gate now comes from a replica stack
   fed from vwl, the output mirror is 1600u/0.6u, and the gain is 1280. The next run gave
   27.8 mA at fast, because the first stage had gone to twenty copies while the second kept
   its 1:128; it is 1:64. Over the 40 program runs of CI the current is now 8.17 to 15.65 mA.

Well of the vprog switch adrift in program
   With vwl at vprog both cross-coupled well switches were off, and the pull-up of the vprog
   switch's gate drew the well down to 2.2 V, 0.8 V below its source. The gate then reached only
   2.2 V at the return to read, the switch stayed on, and vwl stayed at vprog. A third well
   switch, gated like the vprog switch, holds the well at vprog in program.

Wordline supply sagging in a read
   At slow, -40 C the access bench read 3 rows wrong. Each read draws about 1.3 pC from vwl,
   and the 200u VDD switch, an hv PMOS at VSG 0.9 V, left vwl at 0.83 V, so the bit devices,
   whose threshold is near 0.75 V there, ran weaker than their replica on ren. The switch is
   800u.

Row driver slow to rise
   The output PMOS's gate was pulled down by an hv NMOS driven from wl, which conducts only
   above about 0.75 V at ss, -40 C, and the gate of a row reached 0.3 V 3.5 ns after its
   wordline. The pull-down is now an lv switch under an hv cascode whose gate is static, so it
   starts at the lv threshold and wl sees only lv gates.

Rows overlapping at fast
   With the rise and the fall driven from the same inverter, the next row passed 0.3 V
   0.15 ns before the last one fell below it at fast. A rising wl now acts through one more
   inverter than a falling one, and the pull-down doubled, which leaves 0.32 ns at fast and
   2.5 ns at slow.

Read history over its row
   As the hv wordline rose later, the difference in X - VG between an 800 ohm read after
   300 ohm and one after an open fuse grew from 6 mV to 35 mV at slow, -40 C, against 20 mV.
   A 30 kohm X load gave 15.6 mV at 10 uA but 25.3 mV at 8 uA, so the load is now 22 kohm,
   which gives 13.6 mV at worst (slow, -40 C, 8 uA).

Supply current over its limit
   With the program path the supply bench read 599 uA at tt against 560 uA. At each fall the
   output PMOS stayed on for about 1.5 ns while the pull-down held its row low, 6 pC a row.
   Its gate is now pulled up by wl itself, with no inverter between, through a wider read
   switch, and the PMOS is 240u, not 320u. The bench read 505 uA.

Programmed row falling against the read pull-down
   At fast the fall of the programmed row drew vwl from 3.6 V down to 1.35 V. The output PMOS
   stays on with VSG at vprog until the shifter's weak PMOS has lifted its gate, while the read
   pull-down held the row low, and the kick of vwl reached every wordline through the read
   switches' gates. The read pull-down's cascode is now gated by rd, low in program, and an 8u
   device holds the unselected rows and lets the programmed row fall once the PMOS is off.

Gate nodes kicked beyond the supplies
   The overstress figure found p - q of the shifter at vprog + 0.3 V, because q is a small node
   and the edge of the lv switch below it kicked it 0.3 V under vss, and an lv inverter's
   output kicked to -0.07 V by the hv gates it drives. q has 20 fF of MIM and the inverter is
   four times wider.

Fuse line adrift while idle
   At slow, 105 C with vprog at 3.6 V the first read of the access bench put 0.48 V across its
   fuse. With ren low and no row on, bf had no path to vss but leakage, and the operating point
   put it near 2 V, the balance of the header's leakage and the bit devices'. The header now
   holds bf at vss unless ren or vsel is high.

Return from program too slow
   At slow the walk after a program began with vwl still near 2 V, and row 2 read 1. vwl holds
   about 25 pF, and the ratioed inverter that drains it was 10u. It is 60u against a 240u
   PMOS, vwl's MIM is 3.7 pF, the read switches on the mode line are 200u, not 400u, and the
   vprog switch's gate pull-up is 100 kohm.

Fuse voltage read while the row fell
   The first run of every corner on the hv column put 103 mV across a fuse at slow, 105 C,
   12 uA. The post took the row as selected while its gate was above 90% of vdd, and as the gate
   fell it coupled the bit device's drain 15 mV below vss. The old post had excluded that edge
   by a window at 98% of the wordline. The row now counts as selected while its gate is within
   2% of vwl, and the worst figure is 85.9 mV.

Model strobes too near the trip
   make model stopped at slow with no decision law: with the strobe run's fuses at 0.94 and 0.98
   of the trip, X started from the last read's side and had not crossed VG by the strobe, so
   those reads gave 1 and only two reads gave 0. The strobes are now at 0.7 and 0.85 of the trip
   on that side, and 1.3 and 1.15 on the other.

Fault counted as a crash
   With wl_supply's VDD switch on a vprog well no row rises, and the access post stopped because
   it could not time a gate; a run that gives no value is no catch. The post now leaves out a
   figure that it cannot measure, with the reason, and prints the others, so the fault's
   misreads (3 bits) fail access_misreads_vprog.

Program bench stopped at once
   The program bench stopped at the opening charge and never resumed, because the condition of
   ngspice's stop still held and stopped the run again. The deck deletes the stop before it
   resumes.

Mismatch bench four times slower
   With all sixteen row drivers, wl_supply and the header around the column, a sample of the mc
   bench took 29 s on the schematic core against 3.8 s before. The bench now drives only the
   four rows it reads and holds the other gates at vss, sweeps the test fuse in 20 ohm steps
   (the offset moved by 0.007%), and takes 1 ns steps.

Header current moved by the clamp diode's mismatch
   The header mirrored the clamp bias's 2 um2 diode, so one sigma of its threshold moved the
   program current 3.6%, and 100 fixed-seed samples put 21 under 8 mA at slow and 16 over
   16 mA at fast. The header now takes ibias in program through its own long-channel stacks,
   with the gain in strong-inversion stages, and the program_mc bench holds every sample.

Parallel reference diode weak and huge
   A device in parallel with the clamp diode must sit below the clamp's VGS to take ibias, so
   it runs near 27/V of gm/ID and would need about 1300 um2 to match to 1%. The reference is
   a stack of eight 160u/1u devices, whose threshold lies about 90 mV under that of the 0.45u
   diode, and the gain was moved into strong-inversion stages.

Reference copy high at fast
   The copy's drain followed VDD less a PMOS VSG (0.28 to 0.77 V), and one 8u lv NMOS moves
   45% a volt with its drain, so the copy read 28% high at fast. Eight devices in series bring
   that to 8% a volt.

Header first stage lost its drive at slow
   The pulse switch between n2 and n1 had only 0.63 V of gate drive at slow and dropped
   0.16 V, which cost 16% of the current. The switch moved into the output device's source.

Reference gates unsettled at the pulse
   The stacks' gates hold about 12 pF, which ibias alone charges in about 500 ns. They now
   follow ibias through 200 kohm while the IP is idle. A diode-tied precharge stole 0.78 uA
   in a read and pulled VC down 5.5 mV, and a 2u Kelvin switch lagged, before the switched
   resistor was kept.

Header switch kicked below vss
   A matched switch under the NMOS diode reached 1.4265 V at fast, because the output's
   turn-on kicked its source 0.1 V below vss. It was removed and the ratio set to 8.2 to
   cover the drop of the remaining switch.

PMOS stage node kicked below vss
   nb went 83 mV below vss as vsel rose, which put 1.403 V on xpb with its well on vdd. The
   wells moved to the switched supply vp.

Cascode source held low drew from vprog
   A pull-down on n2 turned the cascode on in a read and drew current from vprog through xmo.
   It was removed, and n2 now floats up to about 1.36 V at fast, which turns the cascode off.

Cascode bias followed vwl up
   With the replica stack switched by vsel, gc followed vwl up while vwl returned from vprog.
   The stack's foot is now a resistor that always conducts.

Reset in the pulse drove vprog into VDD
   A reset during the pulse dropped vsel, the row and the pulse together, and rd, then the
   inverse of vsel, released the read pull-downs while row 1's output PMOS was still on. vwl
   fell from 3.6 V to 2.1 V, the mode inverter lost, and the VDD switch turned on with the
   vprog switch still on (3.9 mA peak into VDD at fast). rd is now the NOR of vsel and mode,
   the mode inverter has its own select, and that select is held until a sense copy of the
   vprog switch shows it off.

Normal return also charged VDD
   At ff the mode inverter tripped with vwl near 2.3 V while the vprog switch's gate was still
   at 2.1 V, so the normal return put 2.95 mA and 12.3 pC into VDD (0.56 mA and 3.1 pC at sf
   with vprog 3.6 V). The same fix serves: mode follows vwl down, and the VDD switch turns on
   only with vwl under VDD.

Replica trip level for the mode PMOS
   A diode-connected hv PMOS was tried as the level at which the drain of vwl stops, near VDD.
   At ss and sf, -40 C it carried less than its sink at VSG 0.9 V and sat at 0 V, so it set
   no level. It was dropped in favour of mode following vwl down.

Wider drain of vwl kicked the wordlines
   A 120u drain brought vwl down from 3.6 V in 8 ns at ff, and its edge coupled through the
   read pull-ups' gates into wl0, 0.09 V under vss (1.41 V on an lv device). The drain went
   back to 60u.

Entry into program charged VDD
   The vprog switch's gate was pulled down once the VDD switch's gate passed an hv NMOS
   threshold, while the VDD switch was still half on, so 0.77 mA and 3.3 pC flowed from vprog
   into VDD at fast as vsel rose. gp now falls only once a sense copy of the VDD switch shows
   it off, through one NMOS gated by the NOR of idle and vdd_on.

VDD switch's gate lagged vwl
   Through its 10 kohm the VDD switch's gate lagged vwl by 0.25 V at sf as vwl rose, which
   turned the switch back on. xsu ties the gate to vwl while rd is low.

Read-enable gate coupled into VDD
   With the first two fixes in, 0.45 mA still flowed into VDD at sf through about 1 pF of
   coupling from mode, mostly the 480u gate of xrph over a well on VDD. Its well moved to vwl,
   and xrpc holds rdp at vss in program.

vwl rose too fast
   The remaining 0.6 pF of coupling, mostly the VDD switch's own junction and overlap, still
   drove current into VDD while vwl rose at 0.33 to 1 V/ns. The vprog switch went from 40u to
   8u, which slows the rise to under 0.2 V/ns.

Weak pull-down left vwl at VDD
   A 1u/1u pull-down of the vprog switch's gate, tried for a slower rise, left gp at 2.99 V
   at sf, -40 C, so vwl never rose and the post failed. The slew is set by the switch's width
   instead.

vdd_on kicked below vss
   With vdd_on on the inner PMOS of the NOR, the fall of pull coupled into it and took it
   0.12 V under vss at fast on the return (1.48 V gate to bulk on an lv device). vdd_on now
   drives the outer PMOS.

Series node of the gate pull-down adrift
   The two-device pull-down of the vprog switch's gate left its series node undriven, 0.16 V
   under vss, and put 3.76 V on xgn1 at slow with vprog 3.6 V. One NMOS takes its place.

Swapped pull-up pair kicked wl instead
   With xae and xau swapped alone, xau's channel tied its gate to vwl in program, and vwl dips
   0.33 V when the programmed row's gate charges, so an unselected wl went 0.19 V under vss
   (1.511 V on an lv device). wl now drives only a local inverter, and xau's gate is the local
   wld, held by the 8u NMOS of the second inverter.

Direct shifter inputs kicked q below vss
   With the shifter's hv NMOS driven straight from the VDD domain and no cascodes, p's fall
   coupled through xsp1's gate and took q 0.43 V under vss (4.03 V on xsp1). A 40 fF MIM on
   q holds it.

Pull-down gated by p overlapped the rows
   A read pull-down gated by p removed the fight on g, but p rises through hv PMOS at
   VSG = VDD, only 0.13 V/ns at slow, so the row gap went to -0.6 ns at tt and -3.6 ns at slow.
   The pull-down stays on wlb, and an hv NMOS follower from VDD lifts p fast.

Output stage fought its pull-down
   While g fell, the 240u output PMOS's gate-drain coupling drove p to -0.3 V and kept it on,
   so every falling row drew 5.5 mA peak and 1.5 pC at tt. The follower cuts the PMOS's current
   within a few hundred picoseconds, and the output PMOS and the pull-down are smaller.

Small shifter too slow in program
   With xsl1 at 40u and xsl2 at 1u, the programmed gate took 52 ns to rise and 77 ns to fall at
   slow. xsl1 is 60u, xsl2 4u and xsp1 2u, for a 5.3 ns rise.

Supply bench split by block did not converge
   With each block's vdd on its own 0 V source, the supply bench's operating point failed both
   gmin steppings, and from ramped supplies it had not finished after 25 minutes. The split was
   reverted, and the current of each block is not yet given. A second try put the five blocks'
   vdd pins (sense core, row drivers, wordline supply, header, sequencer) on five 0 V sources
   inside a copy of the IP's top cell. Its operating point, like the plain bench's, failed
   dynamic and true gmin stepping and source stepping at tt; the plain bench then finishes
   ngspice's transient operating point, but the split one was still in it after 10 minutes of
   CPU time, and was stopped and reverted. A third try skipped the operating point (uic, from
   all nodes at 0 V): the split run had not ended after 18 CPU minutes, where the plain bench
   takes 4, and the plain bench itself read 459.9 uA from that start against 440.8 uA from its
   operating point, so neither was kept. The fourth try put each block's vdd pins behind a
   1 milliohm sense resistor in a copy of the top cell, which adds no branch equation: its
   operating point is found as the plain bench's, and the blocks sum to the total (440.3 uA in
   the 16-fuse IP, 524.2 uA in the array), in make supply-breakdown.

Supply bench stopped at the first wordline
   With the new row driver, wordline supply and header, the supply bench stopped at tt with a
   timestep too small on clk at 90 ns, where the first wordline rises. At 0.2 ns steps it runs
   through, in the same time, and reads 440.8 uA (438.8 uA with gmin at 1e-11 instead).

Row driver too slow at 0.8 V: wider hv devices
   At slow, 0.8 V, -40 C the 16-fuse access bench's g reaches 95% of vwl 14.7 ns after the
   clock edge, against a design target of about 6.5 ns, and three reads misread. Probing one
   row: wl +0.56 ns, wld through half of VDD at +2.0 ns, p through half at +5.3 ns, g at 0.3 V at
   +10.8 ns. The output PMOS conducts only once p is within about 0.1 V of vss, and at VGS = VDD
   an hv NMOS carries 1.2 uA/um and an hv PMOS 0.38 uA/um at ss, -40 C (VDS 0.4 V), against
   73 uA/um for an lv NMOS, so the rise is a dead time while xsl1 takes p through most of its
   swing and then a ramp of g at the output PMOS's current. Copies of the access run with the
   driver resized (schematic; g at 95% at slow, 0.8 V, -40 C; row gap at fast, -40 C; supply
   current from the supply bench at tt):

   ============================  =========  ==========  ===========  =================
   xmp, xsl1, xdlp               g at 95%   row gap     supply       0.8 V misreads
   ============================  =========  ==========  ===========  =================
   160u, 60u, 2u (as built)      14.70 ns   0.523 ns    439.7 uA     3
   320u, 120u, 2u                12.82 ns   0.536 ns    run stopped  3
   480u, 180u, 2u                13.16 ns   0.562 ns                 3
   ============================  =========  ==========  ===========  =================

   A wider xsl1 loads wld, whose deliberately weak PMOS then rises later, so the gain stalls.
   One of the runs, the supply bench at 320u and 120u, stopped with a timestep too small on
   ibias at 130.8 ns. The driver is kept as built.

Row driver too slow at 0.8 V: a stronger wld stage
   With wld's PMOS widened beside the hv devices, so that xsl1 sees its whole gate drive sooner:

   ============================  =========  ==========  ===========  =================
   xmp, xsl1, xdlp               g at 95%   row gap     supply       0.8 V misreads
   ============================  =========  ==========  ===========  =================
   320u, 160u, 4u                10.70 ns   0.321 ns    500.8 uA     3
   320u, 160u, 8u                9.63 ns    0.175 ns    502.8 uA     3
   480u, 240u, 8u                9.29 ns    0.137 ns    566.8 uA     3
   480u, 240u, 16u               8.55 ns    0.039 ns    566.9 uA     3
   480u, 480u, 16u               8.59 ns    0.056 ns                 3
   ============================  =========  ==========  ===========  =================

   The gain costs the row gap at fast, which the weak PMOS is there to keep, and the charge of p
   and wld at every row edge: 61 uA more at 320u and 127 uA more at 480u, over the supply
   row's 560 uA limit, while the rise stalls near 8.5 ns on the output PMOS's own drain. No
   width meets the target within the supply row, so the driver is kept as built.

Row driver too slow at 0.8 V: a kick of p
   A MIM of 0.3 pF and then of 0.6 pF from an inverter of wld onto p, so that p falls with the
   inverter's edge, at 320u, 120u and 4u: g reached 95% at 11.07 and 11.00 ns, against 10.70 ns
   without it. p's own capacitance, mostly the output PMOS's gate, takes most of the kick,
   and p's last tenth of a volt, where the output PMOS turns on, is still xsl1's. Not kept.

   A study beside the three attempts held the output PMOS's well 0.35 V under vwl from an ideal
   source (a prototype, with no bias circuit and nothing in program mode): g reached 95% at
   8.57 ns, and with 320u, 160u and 4u at 6.98 ns, but that run's row gap at slow fell to
   -1.19 ns and every 300 ohm read still misread. With 480u, 240u and 8u it reached 5.96 ns and
   the rows overlapped by 8.4 ns, because the biased well leaves a falling row's output PMOS
   conducting; a well bias would have to follow each row. There g was at 96% of vwl at the strobe and
   X was still 46 to 111 mV above VG: the row's edge lifts bf by about 20 mV through the bit
   device's gate-drain capacitance, X follows it to 159 mV over VG 7 ns after the edge, and it
   falls back at about 40 mV a nanosecond at 0.8 V, crossing VG 1.4 ns after the strobe.
   So at 0.8 V, -40 C the 16-fuse IP's strobe half a period after the row's edge needs both a
   driver whose hv devices see more than VDD (a boosted gate or a biased well, with its own
   program-mode switch) and a faster recovery of X from the row's edge, and low_supply_reads
   stays in signoff/pending with its best figure.

Read strobed while X recovers from the row change
   At slow, 0.9 V, -40 C the mc bench's 300 ohm read had VG - X of 39.9 mV in the mean and
   9.6 mV sigma just before a strobe 10 ns after its row edge, and 5.0 mV and 9.8 mV 9 ns after
   it, where a clock of 45% duty strobes. The reads still came out right over the 200 samples,
   because the StrongARM goes on integrating after sae: on nominal devices the read flips only
   at 436 ohm, with VG - X at -46 mV before the strobe (make read-flip, doc/read_flip.rst).
   make read-lift (doc/read_lift.rst) splits X's rise after the row edge on nominal devices.
   With row 0 held until row 1's gate passes 0.8 V, bf's bump falls from 21.9 mV to 6.0 mV
   and VG - X 9 ns after the edge rises from 6.5 mV to 89.4 mV (from 63.1 to 90.4 mV at 105 C;
   22.0 to 5.9 mV and 7.1 to 88.5 mV in the page's run on the deck with sources),
   so the gap without a fuse makes about three quarters of the bump and nearly all of the lost
   margin, and the charge of the rising gate the rest. The gap is more than the 3.5 ns row gap
   at 0.3 V: at slow, -40 C row 0 stops conducting 0.8 ns after the edge and row 1 starts at
   5.6 ns, and meanwhile bl rises about 20 mV, which halves the clamp's current, and X climbs
   to 222 mV over VG. The same lift carries the 800 ohm read after the 300 ohm read. In a copy
   of the deck that also held row 1 until row 2 passed 0.8 V, that read had X 71.5 mV under VG
   9 ns after its edge and misread, where the plain deck has it 110 mV over VG. Settled, the
   800 ohm read has only 41.5 mV of X - VG in the mean and 9.3 mV sigma at -40 C (38.7 and
   7.9 mV at 105 C), from the DC sweeps of the 200 samples of CI's seed, so its margin lives
   on the lift that costs the 300 ohm read its margin. The three attempts below were each run
   as copies of the mc deck on the 30 first samples of CI's seed, margins 0.1 ns before a
   strobe 9 ns after each row edge. There the plain deck gives 300 ohm margins of -1.7 mV
   mean and 11.8 mV sigma at -40 C and 58.3 and 9.6 mV at 105 C, and 800 ohm margins of 114.6
   and 11.6 mV at -40 C and 65.0 and 9.3 mV at 105 C. Each margin row asks for the mean less
   three sigma to be at least 30 mV.

Settled read, attempt 1: X equalized to VG through the gap
   An ideal switch of 1 kohm from X to VG, closed from the row change until the highest of the
   three rows' gates passes 0.89 V, stands for the best that an equalizer timed from the rows
   could do. The 300 ohm margin at -40 C rises to 47.9 mV mean, 9.0 mV sigma (20.8 mV less
   three sigma), while the 800 ohm margin at 105 C falls to 52.2 and 8.0 mV (28.1 mV). Released
   at 0.85 V and 0.88 V on nominal devices, the 300 ohm read gains less and the 800 ohm read
   loses less, along the same line. The equalizer erases X's excursion, which both reads
   feed on in opposite ways, and the sigma is the offset's: over the samples the margins move
   2.5 to 3.0 mV for each percent of offset, taken from the plain deck's DC sweeps of the same
   samples (the prototype's switch was closed in its own sweep), and what the offset leaves is
   1.5 to 3.6 mV. Not kept, and no equalizer was built.

Settled read, attempt 2: a faster row
   The row driver's xmp, xsl1 and xdlp at 240u, 90u and 3u and at 320u, 160u and 4u (the
   second is the 0.8 V study's, which drew 61 uA more supply current and kept a 0.32 ns row
   gap at fast) bring row 1 to 0.77 V 4.6 and 4.2 ns after its edge at slow, -40 C, against
   5.6 ns. The 300 ohm margin at -40 C goes to 42.3 mV mean (9.2 mV less three sigma) and
   54.7 mV (21.7 mV), but the shorter gap at 105 C takes the 800 ohm margin there to 53.6 mV
   (25.6 mV) and 49.2 mV (21.2 mV). The row is slow when cold because its hv devices see only
   VDD, and what shortens the gap when cold shortens it when hot, where the 800 ohm read needs
   it. Not kept.

Settled read, attempt 3: both
   Attempt 1's equalizer, released at 0.88 V, with attempt 2's first driver: 300 ohm margin at
   -40 C 64.1 mV mean, 10.0 mV sigma (34.0 mV less three sigma, met), 800 ohm margin at 105 C
   50.0 and 8.6 mV (24.3 mV, missed); the 800 ohm margin at -40 C is 35.5 mV and the 300 ohm
   one at 105 C 53.2 mV. Closest of the three, and still 6 mV short on the programmed side
   with an ideal switch and ideal timing. Not kept.

Settled read, studies beside the attempts
   On nominal devices at slow, the margins 9 ns after the row edge (plain deck: 300 ohm 6.5 mV
   at -40 C, 800 ohm 60.8 mV at 105 C):

   - A switched load of 500 to 1300 ohm on bl, on while every row's gate is under 0.8 V, keeps
     bl from rising in the gap: 300 ohm 61.0 mV at 500 ohm, 800 ohm 31.4 mV.
   - The same load with the equalizer: 63.9 mV and 33.4 mV.
   - A subthreshold clamp of X at VG plus 96 to 173 mV (a PMOS from X biased from a replica on
     VG): 300 ohm at most 31.6 mV; it cuts the 800 ohm read's lift as well.
   - 100 to 300 fF from each row's gate to bf, a kick on the rising row that a 300 ohm fuse
     sheds faster than an 800 ohm one: at 100 fF with attempt 2's first driver, 26.1 mV and
     57.4 mV.
   - 5 to 20 pF more on bf, which slows bl's rise in the gap: both reads lose, to -78.3 mV and
     -0.2 mV at 20 pF.

   Every way moves margin from one read to the other, because the lift that the 300 ohm read
   must shed is the one that the 800 ohm read needs, and the 800 ohm read's settled margin is
   under the row's 30 mV.

Settled read, no clock duty reads both margins
   With the strobes of the first 30 samples moved to 17 ns after the edge, so that X runs
   free, the margins 8, 9, 10 and 11 ns after the edge (the ports allow 9 to 11 ns) are, less
   three sigma, -97.8, -31.4, 6.9 and 29.4 mV for the 300 ohm read at -40 C and 46.7, 35.9,
   28.4 and 23.5 mV for the 800 ohm read at 105 C, and at 15 ns 56.7 and 15.8 mV. The 300 ohm
   read wants the strobe late and the 800 ohm read wants it early, and no strobe from 8 to
   17 ns after the edge meets both rows, so the duty was not narrowed.
   margin_300 stays in signoff/pending at its best figure, -29.4 mV less three sigma at
   -40 C over CI's 200 samples at 45% duty.

Settled read, a study of a quieter core
   A settled read needs the 800 ohm read's sigma about halved as well as the 300 ohm read's
   recovery from the row change. In a copy of the merged core netlist and of its schematic
   cells with the clamp pair at 96u/0.9u, the mirror at 200u/0.9u and the replica diode at
   9u/0.9u (four times the area, the same W/L, the extracted wiring as drawn for today's
   sizes), on the same 30 samples, the offset sigma falls from 3.40% to 1.85% at -40 C and
   from 2.76% to 1.52% at 105 C. Alone it slows X: 5 of the 30 samples misread at -40 C and
   the 300 ohm margin falls to -68.1 mV less three sigma there. With attempt 1's ideal
   equalizer released at 0.87 to 0.89 V every margin holds: 37.3 to 39.3 mV for the 300 ohm
   read and 34.2 to 37.1 mV for the 800 ohm read at -40 C, 58.7 to 62.3 and 32.8 to 38.2 mV at
   105 C, with sigmas of 3.7 to 5.3 mV. The way left open is that core, redrawn, with an
   equalizer of X to VG timed by a replica of the row's rise, whose devices every deck with
   the 16-fuse core pays for; none of it is built.

Settled read, attempt 4: the equalizer on transistors
   Attempt 1's switch drawn from the kit, on the quieter core above: an sg13_lv_pmos from X to
   VG with its well on VG, its gate from an inverter on a wired node that a 1u to 16u/0.45u
   sg13_hv_nmos on each row's gate pulls down and an lv PMOS pulls up, so the switch closes
   while no row is on and opens as the new row's gate passes the detectors' VT, a bit device's
   own. On nominal devices at slow, 9 ns after the edge, the best of seven sizings (1u
   detectors, a 0.3u/2u pull-up, a 10u/0.13u switch) gave the 300 ohm read 32.7 mV at -40 C
   and the 800 ohm read 43.8 mV at 105 C, against 55.5 and 46.5 mV for the ideal switch
   released at 0.88 V, so with the quieter core's sigmas over the 30 samples (5 to 8 mV)
   neither margin reaches 30 mV less three sigma. X and VG sit near 0.47 V, mid-rail at
   0.9 V, where neither lv device conducts: the PMOS at VSG 0.47 V gave 32 kohm for 10u/0.13u
   at ss, -40 C (3.7 kohm at 105 C, DC operating points), so attempt 1's 1 kohm takes about
   320u, whose gate charge on each release would land on X, and the wider switches tried
   (40u and 80u) closed later behind their drivers and gave less. Not kept: an equalizer of X
   and VG cannot be built from the kit's devices at 0.9 V.

Settled read, a quieter core strobed later
   The same 30 samples with the strobes moved to 17 ns after the edge, so that X runs free,
   and the margins read 9 to 14 ns after it, on quieter cores in copies of the merged netlist
   and the schematic cells (4x area at the same W/L), with the X load at 1, 1.25 and 1.5 times
   its 22 kohm. The least of the four margins (300 and 800 ohm, -40 C and 105 C), each as mean
   less three sigma:

   ============================================  =======  =======  =======  =======
   core, X load                                  11 ns    12 ns    13 ns    14 ns
   ============================================  =======  =======  =======  =======
   clamp pair, mirror and diode at 4x, 1.0x      7.9      30.3     35.5     33.9
   clamp pair, mirror and diode at 4x, 1.25x     -4.6     21.3     39.2
   clamp pair and diode at 4x, 1.0x              29.6     31.3     28.6     26.8
   clamp pair and diode at 4x, 1.25x             22.7     36.2     33.2
   ============================================  =======  =======  =======  =======

   The clamp pair carries most of the offset (sigma 1.99% at 105 C with the clamps and diode
   at 4x, 1.52% with the mirror as well, 2.76% as built), and the mirror at 4x slows X through
   its drain. So the read settles by 12 ns after the edge with the clamp pair and diode at
   96u/0.9u and 9u/0.9u and the X load at 27.5 kohm (300 ohm margin 44.4 mV at -40 C, 800 ohm
   margin 36.2 mV at 105 C), and by no time under 11 ns on any core tried. A strobe at 12 ns
   is a clock high time of at least 12 ns. With dout 3.55 ns after the strobe (the access time
   is 13.55 ns with the strobe 10 ns after the edge) and the sequencer's budget of 4 ns from
   strobe to dout, the high time at 50 MHz also stays under about 13.3 ns, where the flow's
   2.28 ns of setup slack at slow is spent if dout's path is the one that sets it (the path
   was not read): 60 to 66% duty at 50 MHz, or a 50% clock at up to 40 MHz. The duty was not
   narrowed in this work. It needs the clamp pair redrawn, which the margin reads redraw again
   with their legs, and the co-simulated benches' clock, the sequencers' constraints, the
   strobes of every bench and the model moved to the new duty, and a clock of 60 to 66% is one
   that few SoCs give; the reads at 0.8 V through rd_wait give a read more cycles with any
   clock of 45 to 55%. margin_300 stays in signoff/pending with its best figure.

Settled read, a quieter clamp pair with a faster row
   The same free-running strobes on the clamp pair and diode at 4x (and at 9x), with attempt
   2's second row driver (xmp, xsl1 and xdlp at 320u, 160u and 4u), margins less three sigma
   9 ns after the edge over the 30 samples:

   ==================================  ===========  ===========  ===========  ===========
   core, X load                        300, -40 C   300, 105 C   800, -40 C   800, 105 C
   ==================================  ===========  ===========  ===========  ===========
   clamp pair and diode 4x, 0.8x       28.2         50.0         45.3         26.5
   clamp pair and diode 4x, 1.0x       22.7         50.4         51.9         29.1
   clamp pair and diode 4x, 1.25x      15.8         49.3         57.6         30.7
   clamp pair and diode 4x, 1.5x       9.2          47.4         61.2         31.1
   clamp pair and diode 9x, 1.0x       12.2         43.7         55.7         29.6
   with the mirror at 2x, 1.0x         14.7         46.5         55.2         29.7
   with the mirror at 4x, 1.0x         6.2          39.8         53.7         26.5
   ==================================  ===========  ===========  ===========  ===========

   The faster row lifts the 300 ohm read at -40 C by 68 and 73 mV against the 4x cores at
   1.0x on today's driver (from -45.6 and -66.5 mV), but the 800 ohm read at 105 C stays at 26
   to 31 mV on every core, because its mean grows with the X load as fast as its sigma, and
   what lowers the sigma further (the mirror at 2x and 4x, the clamps at 9x) slows X for the
   300 ohm read. No combination tried
   reaches 30 mV on both reads 9 ns after the edge, and at 10 ns the 800 ohm read at 105 C is
   27.4 mV on the 4x clamps at 1.0x.

   - The row's rise is set by xdlp, whose wld starts the level shift. xmp and xsl1 at 400u and
     200u with xdlp at 2u gave the 300 ohm read at -40 C -61.8 mV, and xdlp at 4u to 6u with
     the other two as built gave -1.2 and 11.7 mV, so the gap and the rise shorten together.
   - Bleeds of 1.4, 2 and 3 times 1 kohm lower the share of the reference current that carries
     no signal, and with the 320u driver took the 800 ohm read at 105 C to 32.1, 37.3 and
     42.1 mV and the 300 ohm read at -40 C to 30.4, 31.7 and 33.0 mV. They also raise the open
     fuse's voltage, which only the bleed bounds: on the access bench at slow, 105 C, 12 uA the
     fuse voltage went from 86.2 mV to 106.6 and 118.9 mV at 2 and 3 times (limit 100 mV), and
     the read history from 10.0 mV to 17.0 and 22.0 mV (limit 20 mV). At 1.4 times the trend of
     those runs puts the fuse voltage near 96 mV (estimated, not run), too near its limit.

   The best pairs found 9 ns after the edge sit near 30 mV on both reads over 30 samples, with
   no room for CI's 200 samples and three further seeds. Not kept.

Benches
-------

Offset record over the stretch row as well
   The first make offset-netlists command ran the mc bench at slow, -40 C with no supply given,
   so it ran the bench's 0.8 V stretch row too, 400 samples a netlist where 200 were asked for.
   The record reads only the 0.9 V samples and says that the command runs the stretch row.

Datasheet refused a figure printed twice
   The datasheet's generator stopped on the program posts, which print prog_ma at both ends of
   the settled window, because it refused any figure printed twice. It keeps every value of a
   repeated figure, and its rows take the least and the most of them.

Datasheet runs stopped at the stretch supply
   With 0.8 V in the datasheet's sweep over VDD, make datasheet stopped after the 16-fuse access
   runs: at 0.8 V the read rows miss (signoff/pending), and signoff sim exits non-zero on a
   missed row. The 0.8 V runs of both access benches are now commands of their own, whose exit
   is not taken, and the datasheet program fails unless each IP's curves hold a run at 0.8 V.

Access curve on a vector the deck no longer saves
   The datasheet's waveform plot of the access bench read v(bl), which the deck stopped saving
   when the column isolation left the core. It plots the fuse line v(bf).

Row gates from sources hid the driver at 0.8 V
   To save time the mc bench drove its rows from sources through 300 ohm, with the edges of the
   row driver at slow, 0.9 V. At 0.8 V the driver is slower, so the bench read every row right
   in 4 samples where the drivers misread one bit in each sample at -40 C. The rows that the bench reads have
   their drivers again, and only the DC sweep's row is driven from a source.

DC sweep's operating point by transient
   With the mc bench's operating points sent straight to gmin stepping (noopiter), 8 of 800
   samples found the DC sweep's first point only by ngspice's transient fallback, because the SR
   latch holds either state with ren high and no strobe, and the post refused their sweeps. The
   model's DC block run at sf failed the same way and stopped. Both decks now take vwl, mode
   and rd from VDD-domain sources in place of wl_supply, which they do not measure. With that,
   120 samples of the mc bench (still with noopiter) and the sf block run found every operating
   point. noopiter was dropped as well, so the direct Newton try comes first again.

Model's small-signal point with ren low
   With the new row drivers in the model's block runs, the operating point of the small-signal
   run failed every gmin and source stepping at sf and fell back on a transient operating
   point, which takes each source's value at time zero, with ren and the row low. X sat at
   vss and the AC gain never fell 3 dB, so the model stopped. The block runs measure the sense
   core, so their rows are now driven from sources through 300 ohm with the driver's edges at
   slow, and gmin stepping converges at sf and slow.

Sequencer with no outputs
   In the co-simulation, a reset released at 5 ns, before the first clock edge, left the
   sequencer's outputs at zero for the whole run with only a warning. Every deck now releases
   reset after the first clock edge.

Second walk refused
   A second tran after reset restarted the co-simulation, which Icarus refuses ("This VVP
   simulation has already run"), and the run then went on with no digital outputs. The read
   bench now stops at 450 ns, rewrites the fuses and resumes.

Fuse voltage read after deselection
   The first fuse-voltage figure, 0.145 V at slow, was taken up to the wordline's 50% falling
   point. Under an open fuse the select's drain floats as the wordline falls and is coupled
   0.2 V below vss, which is after the read and carries no current. The window is now the time
   the wordline is above 98% of vdd.

Reads near the trip decided late
   The first threshold run at slow, -40 C, 8 uA sampled dout at 0.70 V of 0.9 V at the end of
   a test read 0.34 ohm above the trip. Near the trip the StrongARM decides late, and the
   dout edge moved about 1.8 ns later for each ohm closer to it (619.9 to 619.0 ohm), so a
   probe within about 0.1 ohm of one point is sampled mid-edge. The threshold post now reads
   a probe between the limits at half of vdd and counts it as undecided, and fails the run if
   such a probe lies more than 2 ohm from its trip. Reads at 300 ohm and below, at 1 kohm and
   above and of the open fuse must still have settled.

Repeated misreads counted again
   While one side of the threshold search goes on, a side that has finished reads its last
   value again. With ibias late at slow, -40 C, a 1 Mohm test read after 300 ohm read 0 in
   ten passes and was counted ten times. The post now counts a repeated read once.

Decision stopped a step after the strobe
   On seeds that no configuration uses, 3 of 400 mc samples at slow, -40 C, 0.9 V stopped with a
   timestep too small on the latch's q, 1.6 ns after the 300 ohm read's strobe. In the probe of
   the first (seed 303, sample 3030034) the steps after the strobe doubled to 141, 283 and
   565 ps while both StrongARM outputs rose together, with q and its pull-up stack 20 mV over
   VDD from the coupling of outn. The deck's largest step, 1 ns, was then offered across the
   latch's flip, Newton failed, and each retry at an eighth of the step started from the failed
   iterate rather than from the last point, down to 1.25e-21 s. From the same last point the run
   went on when a breakpoint forced a step of 0.3, 0.45, 0.6 or 0.75 ns, and stopped in the same
   way at 0.9 ns, so the circuit's state was sound and the step offered was too long. The step
   grows because the kit's charge tolerance (chgtol, 1e-14 C) is more than the whole charge of
   a core node of a few fF below 1 V, so the truncation error never bounds the step on the
   StrongARM's outputs or the latch. With chgtol at 1e-16 C the steps stayed at 100 to 225 ps
   through the flip, at 2.2 times the timepoints of every run. A regenerating loop of time
   constant tau makes the trapezoidal step's Jacobian singular near a step of 2 tau (tau for
   the backward-Euler retries), which is where Newton failed. The circuit is not at fault.

Breakpoint after the strobe is no bound
   A breakpoint 1 ns after each strobe, as the walk deck had, ran the three stopped samples,
   but the step restarted there and doubled again (28, 57, 113, 226 and 452 ps), and the latch
   flipped inside that one 452 ps step, so it moved the stop rather than bounding the step.
   Breakpoints every 1 ns from 1 to 5 ns after each strobe bounded it near 0.5 ns at 16% more
   timepoints, and only over that window, where the 0.8 V decisions at -40 C end later. In the
   decks whose strobes come from the sequencer the window would follow every falling clock edge,
   the program pulse's included. The walk's breakpoint was replaced by the decision step.

Split alone as the decision step
   The first decision step copied the StrongARM's output split onto 0.3 pF, so that the
   truncation error of the copy would bound the step. It ran the three stopped samples and 400
   of another seed at -40 C, but in make mc-seeds one sample at 105 C, 0.8 V (seed 31, sample
   310055) stopped 2.1 ns after its strobe. The copy had held the steps to 214 to 280 ps while
   the split grew, and the latch then flipped inside one 505 ps step, q from 0.815 to 0.452 V,
   before the next step failed.

Plain copies of the split and the latch
   The second decision step copied the latch's q - qb as well. It ran every sample that had
   stopped, but one sample at -40 C, 0.8 V (seed 47, sample 470097) stopped 4.0 ns after its
   strobe. The copies allowed steps of 665 and 685 ps while outp rose through 0.45 V, and the
   next step was offered at 1 ns. From the last point, a step of 0.98 ns ran and one of 1.00 ns
   stopped, so a plain copy holds the step near the loop's time constant, where doubling it
   reaches the failing step.

Cubes alone as the decision step
   The third decision step copies the cube of each difference. A cube regenerates three times
   as fast as its difference, so the truncation error holds the step near a third of the plain
   copy's. It ran all seven samples that had stopped in any variant, at 8 to 14% more
   timepoints than a deck without it, but in make mc-seeds one more sample at -40 C, 0.8 V
   (seed 47, sample 470085) stopped 3.7 ns after its strobe with no flip at all: outp rose
   slowly through 0.5 V with outn at 0.19 V, the steps were 450 to 560 ps, and the node bm
   between the qb stack's PMOS, both nearly off, was pumped to 56 mV over VDD by outp. From the
   last point a step of 0.95 ns ran and the offered 1.00 ns stopped. The mc bench, whose largest
   step was 1 ns, now holds its steps to 0.6 ns as well, at about 13% more timepoints than with
   the cubes alone; with 0.75 ns and with 0.5 ns, all 200 samples of that seed at -40 C, 0.8 V
   ran through. The other decks that strobe the core already step at 0.5 ns or less in their
   reads, or read only at CI's conditions, and keep their steps.

Cube of a wild Newton iterate
   In make mc-seeds two array_mc samples at -40 C (seed 31, samples 310138 and 310177) were
   voided by ngspice errors from the decision step. The first direct Newton iterates of their
   operating points threw the core's nodes to about 1e53 V, where the cube's derivative
   overflowed ("out of range for *"). The operating points then converged by gmin stepping and
   the runs went on, but any ngspice error voids a run. The mc bench, whose operating points go
   straight to gmin stepping, never met it. Each difference is now clamped to 2 V before it is
   cubed, which changes nothing within the rails.

Models' block runs without the decision step's include
   In the first fresh-clone run with the decision step, both models' rows failed: their block
   runs and the 16-fuse model's access run are written into signoff's run folder with a start-up
   file of the model's own, which had no source path, so ngspice could not find
   benches/decision_step.spice ("Could not find include file"). The model's start-up file now
   puts the project's root on the source path, as signoff's own does, and both models ran at tt
   and slow before the next run.

Program current read from a window the deck did not fill
   array_program at slow, VDD 1.32 V, 105 C, 8 uA and 300 ohm, a condition that no row reads,
   stopped in its post with too few points in the 5 ns before the fuse opens: the charge
   reached its 1.2 nC on a clock edge at 500.0 ns, and with steps up to the deck's 5 ns only the
   point at 497.5 ns lay in the window. The settled current is now the mean of the trace, read
   as straight lines between its points with both ends interpolated, over the 5 ns that end at
   the last point before the opening, so it needs no count of points. The window ends at that
   point because the trace from it to the next runs across the opening. The current into VDD
   at the program's entry and at a reset is taken over its window in the same way.

Layout
------

Header output's DRC over twenty minutes
   The first drawing of the header output filled its drain bus with Via2 and Via3 arrays and put
   Via3 and Via4 on every strip, about 70k cuts in all, and the kit's KLayout deck was still
   running after more than 20 minutes. The bus now has one column of cuts a drain strip and the
   upper vias sit on the source strips only, and DRC takes 13 to 17 s.

Header output's well too close to its ring
   DRC's NW.e1 wants 0.62 um of NWell round the n+ ring inside the thick-oxide marker, and the
   first drawing had 0.3 um. Found on a reduced 38-finger copy of the row, mended in the script.

Drawn cells defined twice in cells/
   The first copies of the column select's and the column program's schematics without their
   wire-load estimates stood in cells/ beside the originals, and the overstress test, which reads
   every .subckt there, refused each name defined twice. The copies for LVS now sit in
   cells/drawn/, and the IP benches kept the originals until the array listed the drawn cells;
   then the originals lost their estimates and the copies went. The 16-fuse IP's schematic
   column, which keeps its estimates, sits in cells/schematic/ for the same reason.

Fuse column split across two files
   With the bit devices moved into cells/bit_column.spice, which cells/fuse_column.spice includes,
   the overstress flattener refused the .include line and four program tests failed, and the
   column view test compared the rows' lines in one file's order. The flattener skips an
   .include outside a subcircuit, since its callers name every file, and the view test puts each
   row's lines in a fixed order.

Tap arrays drawn twice
   The first DRC run of the mirror well gave contact-bar errors (CntB.a1, CntB.b) along the
   bottom rail. The p+ guard ring's lower side lay on the vss rail, so two contact arrays at
   different offsets overlapped and merged into bars. The ring now leaves out its lower side
   and closes on the rail.

Guard ring inside the well
   The p+ ring was placed 0.5 um outside the NWell by its outer edge, so its inner edge sat
   inside the well (NW.c, NW.f, pSD.c). The ring is now placed by its inner edge, 0.4 um clear
   of the well.

Lone via pads below the minimum area
   A Metal2 pad of 0.3 by 0.3 um on a via that no wire covered broke M2.d (0.144 um2). Pads on
   Metal2 and up are now 0.3 by 0.5 um, long along the layer's own direction, which still lets
   strips 0.51 um apart each carry one.

Gate bars that did not enclose their contacts
   On 0.25 um and 0.13 um fingers the poly bar spanned only the fingers, so the outer
   contacts lacked 0.07 um of poly (Cnt.d). The bar now reaches 0.07 um past the outer
   contacts.

x and vg open between the clamp pair and the mirror
   The first LVS run found x and vg each in two pieces. The Metal2 buses over the clamp pair
   and over the mirror stopped at their own rows, with the guard ring between them. One pair
   of bus pieces now joins the rows.

ren shorted to the bitline hold's gate
   The Metal4 lines of ren and of the bitline hold's gate ran to the left at two heights, and
   each dropped to its track further left than the other's start, so the ren line crossed the
   other drop. The drops were swapped.

inn gate left off vg
   The vg bus over the mirror ended at the x gate's via, left of the input pair, so the inn
   gate's Metal3 drop landed on nothing. The bus now runs on to the inn gate.

Access time lost to the StrongARM's wiring
   The first extracted access run gave 16.7 ns at slow, -40 C against 14.1 ns for the same
   circuit as a schematic (both with the first cut's 4.1 kohm replica and no X load). outp started 1.5 ns late and the latch took 2.6 ns more, because
   dp, dn and tail ran from the input pair up over its well to the top of a 17-track channel
   (10, 9 and 7 fF), and outp, outn, q and qb each had 15 to 16 fF. The pair's exits now leave
   at the pair's own height as the channel's tracks, StrongARM and latch nets share tracks
   where their spans do not meet, and the channel runs over the NMOS row, so the PMOS row sits
   4.9 um lower. The same run then gave 15.2 ns, with outp, outn, q and qb at 11 fF and dp, dn
   and tail at 5 to 6 fF.

Input pair gates on the vg bus
   Drawn as 16u in four 4 um fingers, the input pair reached down to its gate bar at 4.6 um,
   onto the vg bus at 4.4 um. The Metal2 pad of the x gate shorted x to vg in LVS, and the
   vias of the inn gate merged with the bus via (V2.a). The pair is drawn in 2 um fingers
   (ng = 8), so its diffusion keeps the height it had.

Latch input with an open source strip
   The set input of the SR latch went to two fingers while its entry in NMOS_ROW still listed
   the two strips of one finger. The drawing connects only the listed strips, so the second
   source was left open and LVS failed. Every two-finger entry in NMOS_ROW now lists three
   strips.

Fault build lost to the kit's temporary files
   The reference fault's build failed in CI with FileNotFoundError on
   /tmp/via_stack_code_pre.py, which is no catch. The kit's PCell library writes each
   preprocessed module to that one name in the temporary folder, loads it and removes it, and
   signoff built the fault's drawing while another drawing imported the library. Six imports
   started at once failed two times in six. The drawing now imports the library with a
   private temporary folder, and the same six imports passed; tests/test_layout.py starts
   six at once.

Reference line across the bleeds' risers
   Found by reading the drawing, not by a failing run. In the first hv drawing nrt, the line from
   Mir to the reference rppd, ran at the rppd's upper head. Under the reference fault, with the
   rppd at half length, that line would have crossed the bleeds' Metal3 risers and shorted nrt
   to bl, so the fault would have failed for the wrong reason. nrt now runs in a fixed band
   under the core's top edge, with a riser from the head.

n+ ring too close to the mirror's vdd rail
   The kit's rules keep Metal1 0.22 um from a line wider than 0.3 um over a parallel run of
   more than 1 um (M1.e). The top side of the mirror well's n+ ring stood 0.19 um above the
   0.5 um vdd rail over its 28 um. The kit's KLayout deck as signoff runs it, and its maximal
   set run apart, passed the drawing; a check run outside the project found it. The ring's top
   now stands 0.24 um above the rail.

Replicas' top ends too far from a substrate tie
   N+ diffusion outside NWell keeps every part within 20 um of a substrate tie (LU.b). The
   20 um fingers of Mbr and Mir reached 20.8 um above the vss rail, their only tie, and the
   kit's deck, which passes a diffusion that merely touches the 20 um reach, let them through;
   the same outside check found them. A p+ tie on vss now rises from the rail in the gap
   between the two, which puts every part of both within 17.5 um of it.

Sequencer flow
--------------

Power ring against the edge pins
   With the platform's 17.5 um margin around the core, detailed routing kept one Metal3
   spacing violation between VDD and the clk pin at the die's right edge through 19
   iterations, and took 4 min 17 s. The outer power ring ends 16.5 um outside the core, and
   its via stacks down to the Metal1 rails put VDD on Metal3 1.3 um from the die's edge,
   where the Metal3 pins lie.
   The die now leaves 20.16 um at the sides and 22.68 um at top and bottom, and routing is
   clean after its second iteration in 20 s.

Array flow slow with its pins held to the sides
   The array sequencer's first flow run took 27 CPU minutes. Its 322 pins were held to the die's
   sides (the analog lines at the bottom, q at the top and right), which lengthened the pin
   wiring from 23.2k to 39.6k um, and the clock root kept the tool's double spacing. Detailed
   routing took 1325 s of CPU, 493 s of it in one whole-die pass to clear a single Metal2
   spacing error. The flow now places the pins, as in the 16-fuse run, and the clock tree has
   -apply_ndr none. Detailed routing took 296 s. Both changes went into one run, so their
   shares are not known.

Sequencer's port loads under its cells
   The 16-fuse sequencer's constraints set 90 fF on ren, vsel and pulse, where ren drives the
   column isolation Mi and the core's replica select and bit replica, 1000u of hv gate and about
   1.7 pF in all, vsel about 150 fF and pulse about 260 fF. The array's constraints, taken from
   its cells, showed it. The loads are now the cells' own, and the flow's timing repair puts an
   sg13g2_buf_8 on ren, whose path keeps 2.28 ns of setup slack at slow where it kept 2.92 ns.

Strobe early against its row at slow
   The 300 ohm read after an open fuse misread in 1 of 200 fixed-seed samples at slow, 0.9 V,
   -40 C, with ibias at 8 uA, vprog grounded, 45% duty and every other fuse at 300 ohm (row
   reads_after_open of the mc bench with the strobes moved by the skew below, sample 124 at
   -68.9 mV of margin; mean -40.2 mV, sigma 9.0 mV). The strobe was gated from the falling clock edge through an inverter, the clock gate
   and an AND, while each row came from a flop on the rising edge. On the kit's transistor
   cells of the routed netlist at slow, 0.9 V, -40 C the rows came 2.04 to 2.06 ns after their
   edge and the strobe 1.84 ns after its own, so the strobe came 0.22 ns sooner after its row
   than the clock's high time, where every bench had taken it to come on time. After an open
   fuse X starts 250 mV above VG and still falls at about 55 mV/ns at the strobe, so the read
   had lost about 12 mV of its margin. The mc bench ran only ideal clock edges and the co-simulated
   benches the RTL, so none of them saw the skew, and none read 300 ohm after an open fuse at
   8 uA and 45% duty.
   The strobe block now launches sae from two flops, one toggling on the falling edge in every
   cycle that sense enables and one following it on the rising edge, and sae is their XOR. Both
   edges of sae then carry a flop's delay, as the rows do, and make gates measures the strobe
   0.09 to 0.28 ns later after its row than the clock's high time (the toggle that falls is the
   early one). In CI's run of the row the 200 samples then read every bit right, with a margin
   of -22.9 mV mean, 9.0 mV sigma and -48.9 mV at the worst sample. The gates bench now prints
   the delays, and make gates writes the skew into the mc bench's include.

Model
-----

Strobe run tied to the fuse limits
   Under the reference fault (the rppd at half length) make model stopped with no decision law,
   because its strobe run read 300 ohm and 1 kohm for the strobes far from the trip, and with
   the trip at 309 ohm a 300 ohm read gave under 50 mV of dV. A bench that stops is no catch.
   Every fuse of the strobe run is now a share of the trip that the DC sweep finds.

Reference fault missed by the model's misreads
   With the reference rppd at half length the model still read every fuse of the access bench
   right at slow, -40 C, because the trip fell only to 309 ohm, just above a 300 ohm fuse. The
   fault is caught by the own row model_trip instead, which holds the trip between 408 and
   735 ohm, six sigma of the largest offset that the specification allows from each limit.

Supply read with the latch undecided
   At tt the model's bleed came out at 552 ohm against about 1.07 kohm. Its DC sweep read the
   column current from the supply, and the DC solution had left the SR latch at mid-rail with
   both inputs low, so its crowbar current counted as column current. Nodesets on the latch
   held it at 0 at tt but not under the reference fault. The supply is now read at the end of
   the strobe run, on the trip fuse with no strobe, where ren low has cleared the latch first,
   and the bench checks that X sits at VG there.

Reference fault outside the sweep
   The first CI run of the reference fault gave no value at four corners, which is no catch.
   With the reference at half length the trip fell to 261 to 284 ohm, below the sweep's
   300 ohm start, so the DC sweep found no trip. The sweep now runs from 100 ohm to 2 kohm, and
   the clamp and X are fitted over 0.55 to 1.8 times the trip.

One decision law for both signs
   The first cut of the model had one T0 and one TAU. At slow, -40 C the strobe run gave
   2.2 ns from sae to the StrongARM's output for X above VG at every dV from 13 mV to 357 mV,
   and 0.8 ns for X 135 mV below VG, so no one law fits both. With X above VG the input on X
   starves its own side and inn alone charges the output. The model has T0 and TAU for each
   sign.

Decision law below zero
   The free least-squares line gave T0_LOW of -0.067 ns at tt and -0.141 ns at fast, and a
   falling TAU_HIGH that was set to zero while T0_HIGH kept the sloped line's intercept
   (1.365 ns at tt against a mean delay of 1.346 ns). Neither a negative delay at dV = VDD nor
   a delay that falls as dV shrinks is a StrongARM. The fit now keeps both at or above zero and
   takes the best law on the bound that the free line breaks. In signoff sim signoff/otter_fuse.toml
   model on the extracted core, decision_error_pct went from 1.27% to 2.46% at tt and from 2.04%
   to 3.15% at fast, within the 15% of the own row model_decision.

Off selects at m = 15 in the array's block runs
   ngspice stopped with "Mismatch: 0 formal but 1 actual params" on the sense core's DC block
   run with the fifteen off selects as one column_switch at m = 15. The run folder's cell
   netlist held column_switch twice, once for itself and once for its listed parent, and the
   second copy broke m. A column_switch is one device, so the fifteen stand as plain instances.

Forked row and select delays in Icarus
   The array model's row and select delays, forked from one loop, all took the last call's
   arguments, because Icarus evaluates a forked call's arguments only when it starts and the
   calls share one frame. Each row and each select has a process of its own.

Model's access a clock period late
   The model's reads of 1 first came out at 31.5 ns against about 11.5 ns on transistors,
   because the clock and select edges of the edge list fell at exactly the same time. The
   clock ramp now ends at its edge and each line starts there.

Walk pattern blind to a transposed q
   With 0xA5C3 in every row, a walk read with rows and columns swapped misread 2 bits only.
   Fuse (k, c) now takes bit (k + 3c) mod 16 of 0xA5C3, and a test holds the transposed read
   above 50 misreads.

Array model's edge reader and DC deck
   The model's edge-list reader first used a case statement on a string, which vvp refused with
   operand-width errors; it is an if chain. The first DC block-run deck named two sources vcol,
   which ngspice refused; one was renamed.

Array model too slow for five corners
   The first array_model command took 54 s of CPU at tt, 20 s of it in the strobe run. The
   strobe run takes 0.2 ns steps, whose decision delays stay within 0.06 ns of 0.05 ns steps,
   and the drive run 1 ns steps, within 1% of 0.05 ns steps in a sixth of the time. The command
   takes 40 to 43 s at each corner.

Program sequence
----------------

Instance named after a keyword
   The common program sequence was first instantiated as program, a keyword of SystemVerilog,
   which Icarus refused. It is program_sequence.

Walk done during a program
   The first program sequence raised done while row 15 was being programmed, because the
   walk's done also saw the program row. The logic bench caught it. The walk's registers now
   stand still while programming, and the program sequence drives wl in its own branch.

Reset that cuts a program sequence
   A reset drops vsel at once, and the walk that follows raises wl0 three cycles after the
   release, so a reset held for less than VWL_CYCLES - 3 = 5 cycles lets a row rise before vwl
   is back at VDD. The logic bench flagged wl0 133 ns after vsel fell. The read timing after a
   release is fixed, so the port table asks for rst_n low for at least 100 ns when it ends a
   program sequence, and the bench holds it so.

Array logic bench too slow
   The first cut of the array sequencer's bench around the array's model took 60 s of CPU at
   16 rows and 20 s at 2 rows. It called $isunknown, $onehot and $countones in every phase,
   looped over every output bit on each change and formatted 256 messages a program, and the
   model worked out its program state on every row and select edge. The checks use plain bit
   operators and one comparison of all outputs a phase, messages are formatted only on a
   failure, the 2-row build takes the 10-cycle pulse, and the model returns at once from a
   program update with no pulse and no fuse under program. The 16-row bench takes about 33 s.

Bench variable named before
   The first cut of the shared program-sequence checks named a variable before, a keyword of
   SystemVerilog, and Icarus refused it. It was renamed.

Array bench blind to ren
   The old array bench's output vector was 309 bits wide for 310 output bits, so ren, the top
   bit, was never checked for an unknown value. It is 310 bits wide.

Pair 0x01 and 0x10 blind to the transposed address
   Programming 0x01 and then 0x10 reads the same q either way round, so that check alone cannot
   catch the transposed shadow index. The fault is caught by the check right after 0x01 and by
   the check after every program that only q[addr] changed.

Array
-----

CI over its CPU budget with the array's model and flow
   The fresh-clone run of cf31a24, with the array's model (about 3.3 CPU minutes at five
   corners), its logic bench and its flow (about 9 CPU minutes) added, took 187.7 CPU minutes
   against 167.2 for b596600 run the same way on the same machine, 1.12 times. Removing the
   buffers of the wordlines that the reduced netlists never load saved nothing measurable, a
   larger die, one core or less global-routing capacity for the array's flow saved at most 16 s
   of its 527 s, and 1 ns in place of 0.5 ns steps in array_read 2%. The program mismatch post now starts without numpy, and the array's reset in
   the pulse and vprog before VDD, seven runs of about 7 CPU minutes, left CI for a recorded
   make target (make array-mode-changes), as signoff/pending says.

Fuse voltage at the first read of each row
   The first array_access runs read 0.160 V across an open fuse and 0.133 V across a 300 ohm
   fuse at fast, 105 C, against the specification's 0.1 V. Both reads came right after a row
   cycle, in which no column is selected, so bl rose to the clamp's unloaded level of about
   0.16 V and shared it with the fuse line at vss when the select turned on. A select five
   times slower brought the 300 ohm read to 0.094 V but left the open fuse at 0.141 V. The
   sequencer now has a seventeenth one-hot output, park, high whenever ren is and no column
   is, which holds bl on an rppd of the reference's size through a column_select of its own.
   bl then stays near its read level, and the same runs gave 0.079 V.

Column selects that made before they broke
   A plain NAND and inverter driving the select's gate gave a column gap of -0.17 ns at fast
   and -0.25 ns at slow. A weak output PMOS alone gave 0.00 to 0.08 ns at fast, and two
   minimum inverters as a delay gave -0.03 to -0.05 ns there, because such a stage takes about
   30 ps at ff. The select's turn-on now waits for an enable delayed by a 0.7u/0.5u PMOS, while
   the fall of col turns it off at once: 0.28 ns at fast and 0.89 ns at slow.

Programmed row of sixteen gates slow to fall
   With the 16-fuse driver's pull-down scaled by four (xmw 32u, xsl2 8u) a programmed row fell
   93.6 ns after wl at sf, long after vsel falls, because xmw has only VDD on its gate to take
   23.5 pC from sixteen gates at vprog, and q fell slowly against xsp2. At 160u and 20u it took
   23.4 ns at slow. xmw is 320u and xsl2 40u, which gives 15.7 ns at slow and 12.8 ns at sf.

Array shifter's gate at the overstress target
   xsp1's gate to vwl reached 3.761 V at fast with vprog 3.6 V, on the 3.76 V target, because
   the falls of wlb through xsl2's overlap and of p through xsp1 kicked q 0.16 V below vss. A
   14 um by 14 um MIM on q (about 290 fF) holds it to 3.705 V.

Column outputs a third of the reduced array's run time
   With the sixteen column outputs in the array, a one-walk array_read took 255 s of CPU at tt,
   where half of the two-walk run had taken 200 s. On 300 ns of that deck the run took 82.8 s,
   68.6 s with each output's nine devices merged into one, and 55.2 s with no column outputs at
   all. The reduced array of the benches (benches/array_rows.spice) now has the outputs of
   columns 0 to 14, which none of its benches programs, as one device of the nine's width,
   fingers and junctions each, and a test holds the rest of those cells equal to column_program.

Settling of the program current over the first limit
   The array's settling row was first written at 100 ns, 2% of the 250-cycle pulse, and the
   first run at slow, -40 C, 8 uA and 300 ohm gave 118.3 ns. The time is the header's mirror
   gate hg slewing from vprog to its level, about 60 ns, and the output's approach within 2%;
   the 16-fuse IP's program runs give up to 128 ns with the same header. The row holds the
   settling at 5% of the pulse (250 ns), which is the small share of the pulse that the
   program needs, and the figure is printed beside the settled current.

Column select's enable kicked above VDD
   The first overstress scope of the array's program bench took every device of the column
   selects, and at fast, -40 C its figure was 1.79 V across an lv NMOS of a select's driver.
   When col falls, n rises through the 8u col PMOS within about 80 ps and kicks the delayed
   enable en, held only by the 0.7u/0.5u PMOS, to 1.74 V through the gates of the NAND's en
   devices, before xen pulls it down. The select's lv driver sees only VDD, so the overstress
   rows now take the select's hv device alone, as the 16-fuse IP's take column_switch. The
   kick itself stood in signoff/pending until the select's driver was revised with its column
   gap and planted fault (next note), and the row array_select_stress now holds every lv device
   of the selects.

Column select's stacks swapped to decouple en
   To take the kick of n off the delayed enable, the first revision moved the NAND's en NMOS
   to the foot of its stack and col's to its head, with the delay on nr and a strong en
   inverter. The fall of col then dragged the stack node nm to -0.24 V through the col NMOS,
   1.56 V across it at ff, 1.32 V, -40 C in a bench of two selects, and the same swap in the
   enable's NAND gave 1.51 V. The stacks keep their first order. The delay sits on nr behind the
   0.5u/0.5u pull-down stack, the 8u en PMOS holds en, and the en NMOS of the driver's NAND is
   2u, which kept en at 1.36 V in that bench and every lv device of the selects at 1.363 V in
   the array's program run at fast, -40 C.

Program current centred at the wrong high end
   The 16-fuse IP's high mismatch row was at fast, 105 C, where its reason said the current is
   most, and the first centring (the NMOS stage at 1:8.6, 172u) kept 6.8% there. At fast,
   -40 C, 12 uA and 100 ohm the same 200 samples reached 15.29 mA, 4.4% under 16 mA, and 50
   samples of the array's far column 15.16 mA. The current is about 2% higher cold. Both IPs'
   high rows now sit at fast, -40 C, and the stage is 1:8.46 (169.2u), which leaves 6.7% and
   6.2% at the 16-fuse IP's two ends and 6.2% and 6.5% at the array's.

Array program mismatch deck too slow
   The first array_program_mc deck held all sixteen column outputs and took about 3.6 s a
   sample on a busy machine, against 1.0 s for the 16-fuse deck. At the operating point only
   the far column's output conducts, and the others only hold their fuse lines, so the deck
   keeps that one output and holds the other lines through 1 kohm: about 1.1 s a sample.

Array mismatch deck
   The first array_mc cut took about 20 s a sample, mostly in the fourteen idle selects'
   drivers (140 MOSFETs) and the whole header. The idle columns became their select switch
   with its gate at vss and the header the two columns' own outputs, with the offsets the same
   to 1e-4% and the sense signal within 0.2 mV: about 10.5 s a sample. With gear steps one
   sample in 200 stopped with a timestep too small on ibias at 105 C, and a 100 fF capacitor on
   ibias only moved the stop to another sample at -40 C. The deck takes the 16-fuse mc bench's
   damped trapezoidal steps (xmu 0.45), with which all 400 samples of make array-mc ran, at
   about 7 s a sample.

Array supply bench with vprog up
   The first array_supply run, with vprog at 3.3 V, was stopped by signoff after 30 minutes:
   its operating point failed both gmin steppings and spent about 9 CPU minutes in source
   stepping. With vprog grounded, as a read may see it, the operating point takes about 29 s.
   The bench still costs about 24 CPU minutes, because the sequencer's view holds 5716
   MOSFETs of logic after the idle rows are merged, so it runs outside CI (make array-supply).

Array supply current over its design target
   The array draws 524.2 uA at tt against the 425 uA estimate and the 450 uA design target,
   under the 560 uA limit. The split by block (doc/supply_breakdown.rst) puts the analog blocks
   at their estimates (row edges 39.7 uA against 36.8, selects 45.0 uA against 46.2, sense
   core 233 uA) and the sequencer at 195 uA, where the estimate allows about 118 uA. Not yet
   measured apart: about 76 flops on the free-running clock, one buf_1 on clk driving about 93
   clock pins with no clock tree in the view, and the merged rows' data gates on the column
   lines.

Room in CI
----------

CI over its CPU budget with five cell configurations
   The first fresh-clone .ci/run with all five drawn cells' configurations, run beside b596600 on
   four cores each, took 65.0 against 58.6 CPU minutes, 1.109 times, although the sequencer's
   buffers as sources had taken 14 to 17% off each mc run. The configurations cost about 2.9 CPU
   minutes, mostly DRC of the many via cuts and the five corners of each bench. The header
   output's and the column program cell's configurations moved out of CI (they now sit in
   signoff/ beside the others), make program-cells runs them, and CI keeps the bit column, the column switch and the column
   select. ren as a source through a resistance fitted to its buffer's delay (1.6 to 3.3% of an
   mc run) was tried and dropped: its long RC tail took the 1 kohm read's margin at 0.8 V, -40 C
   from 220.5 to 78.6 mV on nominal devices, where the buffer's edge is current-limited.

Sequencer buffers as stiff ramps
   The first sources that stood in for the sequencer's sg13g2_buf_2 on the mc bench's rows were
   ramps through 200 ohm with the buffer's delay and ramp, which matched each wordline's midpoint
   within 20 ps but brought the row's gate to 0.7 V 96 ps early at slow, 0.9 V, -40 C (193 ps at
   0.8 V) and lifted the 300 ohm read's margin by 4.5 mV on nominal devices. The row driver's
   level shift waits on the slow tail of the buffer's edge, which a stiff ramp lacks. A 100 ps
   step through 3 kohm, about the buffer's output resistance, keeps the rising gate within 20 ps
   and the margin within 0.6 mV. On the array's column selects the same 3 kohm shortened the gap
   between two selects by 53 ps, and 1 kohm keeps it within 2 ps.

array_mc sample stopped at its first step
   With the column selects as sources through 1 kohm, sample 131 of make array-mc's 200 at slow,
   105 C stopped with a timestep too small at the initial time point, on ren. The operating
   point takes each source's DC value, which for column 0 is VDD so that the DC sweep reads it,
   and the transient's first value was 0, a step that the buffer had smoothed and that 1 kohm
   into the select's NAND did not. Column 0 now starts at its DC value and falls over the first
   nanosecond, and the sample runs through; on CI's first sample every read figure came out the
   same and the column gap 1 ps shorter.

Records rerun on the decks with sources
   make offset-netlists had stopped on every sample since the mc post no longer prints
   signal_mv, which the record still asked for; it now asks only for the figures that it reads,
   and its page was written again from the same day's runs. make read-flip on the deck with the
   sequencer's buffers as sources stopped when its bisection landed on 433.105 ohm at -40 C,
   where the StrongARM had not decided by the read's end (between 30% and 70% of VDD), so the
   flip lies there to within the probe. The bisection does not yet take an undecided probe as the
   flip, and doc/read_flip.rst stays the record of the deck with the buffers (436 ohm).

Switch bench mistimed on four rows
   The switch bench's first cut with four rows still dropped ren at 100 ns, before the open
   fuse's read ended, and misread that row at every corner. ren now falls when the fourth row
   ends.

Switch bench's fuse opened by stop and alter
   Opening row 1's fuse by stopping the transient and altering its resistance, as the program
   bench does, printed "Too many iterations without convergence" at the stop. The fuse opens
   through a bench switch in series with its 300 ohm, and the run has no stop.

Header bench not settled at fast
   With 500 ns pulses the header's current at fast was still falling by about 0.1% every 40 ns
   when the pulse ended, which a 0.5% settled check let through. The pulses are 2 us long and
   the check is 0.1%, and the current settles to four digits about 0.7 us into a pulse. With vsel
   high from time zero the operating point at sf failed both steppings and fell back on a
   transient one, so the bench starts idle and raises vsel at 20 ns.

CI's CPU time against b596600 on a drifting machine
   With every row back in CI, three ways of running it were each measured beside b596600 on the
   same machine: the configurations in two lanes at once (0306d89, 1.04 times), one after
   another with the array's first (90547ec, 0.91 times), and the same code with its documents
   (1ff0fb7 and b74b19d: 1.12, 1.03, 0.96, 0.88 and 0.96 times in five pairs). The machine's speed moved by up to two times within the hour, so pairs of
   runs of the same code differ by more than the 10% that the budget allows: the array_read deck
   took a median of 60.4 s of CPU a run at 12:27 and 124.1 s at 14:02. The levers tried beyond
   the leaner decks (the next notes) moved figures and were dropped, so the limit of 1.0 times
   stands open in signoff/pending with its pairs.

CPU time of the decision step
   The decision step and the mc bench's 0.6 ns steps made an mc sample 1.13 times as long at
   0.9 V and 1.08 times at 0.8 V, and an access run 1.06 times, in paired timings of the same
   decks with and without them. With the new array_program run at slow, VDD 1.32 V, the
   fresh-clone .ci/run of 4f7b20e took 1.24 times the CPU time of b596600 run beside it on four
   cores each, where 7cc73b2 had made 1.09 times the same way. Larger steps in the 16-fuse supply
   bench (0.5 ns in place of 0.2 ns) took 28% of its timepoints off but moved the supply current
   by 1.3 uA, and 40 ohm steps in the mc bench's DC sweep moved each trip by 0.2 to 0.3 ohm with
   no saving that its timing could tell from the machine's noise, so neither was kept, and
   ci_cpu_budget stays open with that pair. A first pair was made with the whole locked set beside
   b596600, whose lock check then failed on the five column cells' limits, which came after it,
   and whose make check stopped after its first configuration (51.7 CPU minutes). The copy beside
   b596600 now leaves those five files out.

Savings after the decision step
   The mc bench raised ren at 20 ns, though its operating point already holds ren low: with ren at
   5 ns every figure of 800 samples (misreads, offset, trip and sense signal at both supplies and
   temperatures) came out the same to the printed digits, and a sample took about 0.9 times as
   long. With that alone, the pair of fresh-clone .ci/runs of da16f08 and b596600 made at the same
   time, da16f08 on cores 4 to 7 this time, gave 71.8 against 59.7 CPU minutes, 1.20 times.
   Damped trapezoidal steps in the read and array_read benches, which print only misreads, took
   0.74 and 0.71 times the CPU time of gear in paired timings at slow, and read every bit at
   every corner. The same steps were tried where the figures are analog and dropped there: in
   the program bench the current into VDD entering program moved from 0.081 to 0.069 mA, in the
   supply benches the current from 439.7 to 449.0 uA and from 521.7 to 525.1 uA, and in
   array_program the column selects' lv stress at fast, -40 C read 1.3586 V against 1.3628 V
   under gear, where a gear run held to steps of 0.1 ns gave 1.3628 V too, so trapezoidal steps
   understate that peak. No-iteration operating points in program_mc saved 6% of a run, too
   little to be told from the machine's noise in CI, and were not kept; nor was one core in place
   of two for the array's flow, which took 201 s of CPU against 211 s and 197 s of wall time
   against 143 s. The array's mismatch bench held ren low for 30 ns the same way; with ren at
   5 ns every figure of its 50 samples in CI came out the same. With all three savings, the pairs gave 1.16 (e031590 on cores 0 to 3,
   74.3 against 63.8 CPU minutes) and 1.19 (2dd051e on cores 4 to 7, 72.0 against 60.4): the
   savings, about 6% of CI's CPU time by the benches' shares, are smaller than the spread of the
   pairs, and ci_cpu_budget stays open.

Bench clock
   Every co-simulated bench clocked the sequencer from an analog pulse through 1 kohm into the
   adc bridge, though nothing analog loads the IP's clock pin in those views. Each edge of it
   was two breakpoints 100 ps apart, after each of which the step control cut the step to a
   tenth of the gap, and the bridge saw the crossing only at the next time point, so the
   sequencer's edges came 10 to 50 ps late, by another amount at each edge (in the access run at
   slow, -40 C, 10 uA, row 2's wordline rose 9.874 ns before its strobe and row 4's 9.923 ns).
   That jitter is in the read history, which compares two reads: the same run held to steps of
   10 ps gave 13.36 mV, where the CI deck gave 11.50 mV. A d_source on clk in place of the pulse
   took the breakpoints off but stopped Icarus: "Error: time reversal (1.2005e-07->1.199303474e-07)
   in Icarus Shim VPI!" once in that access run, 21 times in array_read and 30 times in
   array_program, wherever ngspice rejected the step that had handed Icarus an edge, since Icarus
   cannot go back. The clock (benches/clock.spice) now makes each edge a stop of the analog
   solver, through a dac_bridge whose ramps run from edge to edge, and hands it to Icarus 1 ps
   later through a d_buffer, so the step that Icarus sees is 1 ps long, over which nothing analog
   moves; no run has logged a reversal since. The same access run then gave 12.81 mV of history
   (10 ps steps, either clock: 13.36 mV), 13.551 ns of access (13.575 ns; the pulse, 13.573 ns)
   and 37.70 mV of sense signal (37.41 mV; the pulse, 36.61 mV). In paired timings at slow
   against the decks before it (five pairs each, medians) an access run took 0.92 times the CPU,
   an array_read run 0.85 times and a program run 0.69 times, the program run with its steps of
   up to 2 ns in place of 1 ns, which the quiet parts of the pulse and the walk had run out at the
   bound: against runs held to 0.1 ns steps, at slow, 105 C, 8 uA, 300 ohm the least settled
   current read 8.5473 mA against 8.5443 mA and at fast, -40 C, 12 uA, 100 ohm 14.4377 against
   14.4373 mA, the vwl margin 0.17 and 0.13 ns short of 99.18 and 149.20 ns. The access bench
   keeps steps of up to 0.5 ns: with 1 ns its history at slow, -40 C, 8 uA read 14.17 mV, where
   0.5 ns gave 14.65 mV and 10 ps steps 15.32 mV.

Digital clock dead after a transient operating point
   In the first fresh-clone .ci/run with the digital clock (8419ba6) the program run at sf,
   -40 C, 8 uA, 300 ohm printed no figure: its post found no rise of vsel. Its operating point
   went singular on the header reference's n2, which floats on leakage while the pulse is off,
   through both gmin steppings and source stepping, and ngspice fell back to a transient
   operating point, as it had in the same run with the analog clock. After that fallback the
   d_source never produced an edge (its output stayed unknown from 0 s on), so the sequencer
   never left reset. The program benches now give n2 a first guess of 0.6 V (.nodeset in
   benches/program_ip.spice and benches/array_program_ip.spice), near where it settles at every
   corner, and gmin stepping converges from it; that run then read 8.68 to 8.91 mA and every
   other figure as the other runs do. No other run of CI falls back on a transient operating
   point. With both, the fresh-clone .ci/runs beside b596600 gave 1.10, 1.11 and 1.11 times its
   CPU time (README, Run time), against 1.16 to 1.24 before: still over the 1.1 that CI allows,
   so ci_cpu_budget stays open.

Settled current taken at the run's points
   The program posts took the settled window from the first point inside 2% of the final current,
   and its least current from the points in it, so both moved with the step control: with the
   digital clock's points, array_program's least current at slow, -40 C, 8 uA, 300 ohm moved from
   8.516 to 8.538 mA, 4% of its margin over 8 mA, while the current itself had not changed. The
   window now starts where the current crosses into 2%, between the two points, and the least,
   the most and the other fuses' means are taken over that span as straight lines between the
   points, so a current that comes up into the band reads 2% under its final value on any step
   (8.494 mA there). The window must hold the 5 ns whose mean is the final current, where before it
   needed two points.

Configurations at once on every core
   make check first ran the array's configuration beside the 16-fuse IP's, each on every core,
   so that the array's long single runs would not end CI on idle cores. The fresh-clone run of
   0306d89 took 15 min 30 s and 108.1 CPU minutes, against 103.7 for b596600 run the same way
   after it. With two runs on a core, each run took more CPU as well: the 96 runs of 48 mc
   samples, made twice at once on every core, took 2.04 s and 1.98 s of CPU a run, against
   1.83 s and 1.78 s made alone. The configurations now run one after another, the array's first, and the same code
   took 16 min 32 s and 94.3 CPU minutes.

Array supply bench too slow for CI
   The whole array on the sequencer's view of 5716 MOSFETs took about 24 CPU minutes a run, so
   the supply row had left CI. Its bench now holds rows 2 to 15 as the read bench does, and
   reads a view of the sequencer written from a gate-level run of the bench's own stimulus:
   the 100 cells whose outputs move stay on the kit's transistors, the 395 that the window
   clocks without moving their outputs are 45 copies at m = their count, and the 1186 static
   cells are their leakage, 176 nA. It took 182 s of CPU in the fresh-clone run of 90547ec and
   read 521.6 uA, against 524.3 uA of the whole array on the whole view (make array-supply).

Whole walk stopped by a timestep too small
   The whole walk of the whole array at slow stopped with a timestep too small on other words
   than set 0's: at 1.52 us, about 1.3 ns after a strobe in row 4, in one run of the plan's
   review, and at 3.80 us on word set 2 in a run of this work, both at reltol 1e-3. The review's
   record of the first shows a clear 0 and the SR latch flipping. In the run of this work at
   3.80 us the step had grown since the strobe, so the flip started inside a long step and
   Newton failed down to the least step. The walk deck then set a breakpoint 1 ns after every
   falling clock edge, and with it the walk ran through at tt and slow on set 0 and at slow on
   sets 1 and 2 (make array-walk, 1867 to 2014 s a run). The same deck without the breakpoint
   later ran word set 2 at slow to 4.0 us with no stop in the build of 1ff0fb7, so the stop was
   not reproduced there. The breakpoint only restarts the step (see "Breakpoint after the
   strobe is no bound"), and the walk now holds the decision step in its place.

Trapezoidal steps in the access bench
   Plain trapezoidal steps in place of gear shortened an access run, but moved its read history
   by about 20% of the 20 mV margin against the gear run, so the access bench keeps gear and its
   savings come from its window and its idle parts.

Idle selects of the access bench as one switch
   array_access first held the fourteen columns that it never reads as one select switch of
   fourteen times the width. The fuse voltage of the first read after a row cycle rose from
   0.0835 V to 0.0871 V at fast, 105 C, because the lumped switch moved the charge that bl
   shares at the select's turn-on. The bench keeps the fourteen selects' switches, with their
   drivers' gates on one held node.

Program mismatch with the idle columns lumped
   Lumping the idle column outputs of array_program_mc into one device moved every mismatch
   draw, and the high end came to 5.8% under 16 mA, inside the 6% budget but off the recorded
   6.5%. The deck keeps the far column's output alone, and its savings come from its operating
   point options.

Offset over the mc bench's new draws
   With the sense core placed first in the leaner mc deck, every sample draws its mismatch in
   another order. The offset sigma of the 200 samples moved from 3.248% to 2.935% at -40 C and
   from 2.559% to 2.334% at 105 C, about 1.4 standard errors of the difference of two such
   sigmas, with no misread in either set. These are new draws of the same circuit.

Both program cells in CI once more
   With the array on the drawn cells, a pair of runs with the header output's and the column
   program cell's configurations in CI came to 1.184 times b596600 (78.6 against 66.4 CPU
   minutes), against 1.065 and 1.012 without them. They run in make program-cells again. A third
   pair of the code without them then came to 1.131, over the budget, and no saving is named yet.

Row 2's driver out of the 0.8 V samples
   To pay for reads_after_open, the mc deck first left row 2's driver out of every run of two
   reads, the 400 samples at 0.8 V among them, which never raise row 2. Without the driver every
   device after it drew other mismatch, and sample 127 at 0.8 V, 105 C stopped with a timestep
   too small on the SR latch in the 300 ohm read's decision at 57.2 ns, so low_supply_reads was
   not measured on one of its 400 samples. Only the runs with reads=2 now leave the driver out,
   and the 0.8 V runs keep their draws of before, with which every sample runs through.

Sequencer view
--------------

Kit cells left without supplies
   The first Yosys view had no supply pins on any kit cell. read_verilog takes an empty
   module for a black box, and add -global_input skips black boxes. The kit's modules are now
   read with -noblackbox, given their supplies, and only then marked as black boxes.

Empty pin written as vss
   An empty connection such as .D() passed check -assert and reached the SPICE as vss,
   because write_spice pads a short connection with zeros. The view script now writes the
   design as JSON first, and synth/kit_cells.py refuses any input with fewer bits than its
   port.

Array's q garbled in co-simulation
   The first co-simulation of the array's sequencer returned 2 of 13 expected bits, at the
   wrong places. ngspice's Icarus shim for d_cosim carries each port in one 32-bit word, so
   q[255:0] was mangled. The co-simulated top, otter_fuse_array_seq_cosim, carries q in eight
   ports of 32 bits, q7 (q[255:224]) first, in the bit order that the view's bridges take.

ngspice stopped by one large bridge
   ngspice crashed while reading a dac_bridge of 309 inputs and outputs, though the d_cosim
   card of 321 nodes read well. The array's view takes its outputs through nine bridges.

Gate-level view's pins out of order
   The first gates run that timed the strobe stopped in its operating point with every node at
   NaN. The flow writes its final netlist's ports sorted by name, and the view's pin wrapper
   took the ports in the netlist's order, while cells/otter_fuse.spice instantiates the
   sequencer by position, so the IP's pins reached the wrong ports. The wrapper now takes the
   order of the RTL module's header (synth/seq_view.py), and the tests read both sequencers'
   headers.

Second top in the co-simulated sequencer
   Once the 16-fuse strobe no longer used the clock gate, its module, still in the Icarus build,
   was a second top, and the co-simulated view drove ren with the clock gate's output and left
   every other output low (test_cosim_view). A module that the top does not instantiate now
   stays out of each sequencer's sources: the clock gate is built with the array's alone.

Gate-level read stalled at slow
   The first make gates was stopped by hand after 73 CPU minutes at slow, -40 C. Copies of its
   deck cut to 3 ns showed that ngspice's default solver, Sparse 1.3, spent 180 s factoring the
   matrix, against 1.4 s in the supply bench at tt. The gates bench now selects KLU
   (.option klu), which took 0.25 s over the same 3 ns.

Set-up
------

Core configuration without the split header
   The first fresh-clone run after the header was split into header_reference and
   header_output failed signoff/sense_core.toml: its core bench includes prog_header from its
   own list of schematic files, which did not yet name the two new cells, so every run stopped
   on an unknown subckt. The list names them now.

CI over its time on 8 cores
   The fresh-clone run of commit f83c568 took 52 min and 313 CPU minutes. Wider fingers for Mi,
   Mir and Mbr, trtol 7 in the co-simulated decks, a lighter mc deck with trapezoidal steps,
   coarser model block runs and pytest on every core took the run of commit 33c41bf to 42 min
   and 261 CPU minutes, with 408 more runs of the new benches in it. The sequencer's view
   without the cells on the IP's own pins, the mc bench with the header's read state, damped
   steps and gmin stepping first, the program bench with its idle rows in one driver, and the
   model's trip on a DC bench of its own took the run of commit 0ba0da5 to 29 min 3 s and 212.4
   CPU minutes. The mc bench's 0.8 V runs, cut to the two reads that their row reads, took the
   run of commit 8171deb to 29 min 28 s and 206.8 CPU minutes, on a machine that ran the same mc
   deck about 40% slower after that run than before it. program_mc with only the clamp bias and
   the column switch of the sense core took the run of commit 0a13476 to 28 min 40 s and 197.1
   CPU minutes, within both aims; the mc samples (91 CPU minutes) and the program runs (33) are
   still the largest parts, and the CPU time's margin is 1.5%. The array's benches needed
   about 17 CPU minutes more. The core's netlist with its parallel fingers merged took the mc
   samples from 2557 s to 1754 s and the read bench from 541 s to 355 s on one machine, where
   the landed commit bdafe92 ran in 14 min 31 s and 98.7 CPU minutes, and the run of commit
   f6b855e, with the array, took 15 min 35 s and 99.5 CPU minutes.

Reference fault's model runs one after another
   In a run of the faults alone, the faults ran side by side, each on its share of the cores,
   so the reference fault's rerun of model_trip took the model's five whole runs one at a time:
   263 s, where the next longest fault took 66 s. The row now reads the trip from a bench of
   its own, model_dc, which is the model's DC block run alone (about 5 s a corner). It gave
   604.4 ohm at slow, as the model's whole run did, and a patched copy of the project read
   284 ohm at tt, under the row's 408 ohm.

Sample stopped by a timestep too small
   Leaving the header's idle devices out of the mc bench moved every mismatch draw. Under plain
   trapezoidal steps sample 181 at 0.8 V, -40 C then stopped at 53 ns with a timestep too small
   on the ren buffer's inner node, a few ns after the strobe. Under gear, 2 of 160 samples
   stopped in the same way. Trapezoidal steps damped a little (xmu 0.45) ran all 800 samples
   and the three that had stopped. Over the first 40 samples of each of the four conditions,
   the 158 runs that gear finished gave the same bits and offsets as the damped steps. The
   operating points go straight to gmin stepping again (noopiter), and every operating point of
   those 800 samples converged.

Damped steps kept out of the access bench
   The damped trapezoidal steps took 11 to 26% off an access run, but moved its figures away
   from a gear run at reltol 1e-4: at fs the access time by 1.9% (gear at 1e-3: 0.1%) and the
   read history from 3.2 mV to 5.1 mV (gear at 1e-3: 3.1 mV), with runs at all five corners.
   The access bench keeps gear. One-nanosecond clock edges in the program bench cut its
   timepoints by 10% but its time by only 2%, 2 ns steps cut it by 3%, and 1 ns steps cut an
   access run by 3.5% and moved its read history by 0.6 mV; none was kept. A charge tolerance of
   1e-13 (chgtol) took 23% of the iterations off an mc sample, but in a program run it moved
   the hv overstress peak from the wordline supply's xvs to a row driver's xmc, 3.446 V where
   the default gave 3.419 V, so no tolerance was loosened.

Extraction refused before the merged netlist existed
   With the core's extracted key on the merged netlist, signoff extract stopped with no file
   build/layout/sense_core_merged.spice, so the file could never be made. The key reads
   $core_netlist, by default the merged file, and make extracts Magic's netlist with
   -D core_netlist= before merging it.

LVS fault through the merge rule
   The well-tap fault's copy could not build through the merge rule, because signoff extract
   runs the LVS match first and stops on the shorted nwell and vdd. That fault keeps the
   drawing alone as its build, and LVS fails in its copy. The two other layout faults build
   the merged netlist, so their figures come from the faulted layout.

Merged core listed as a schematic
   otter_fuse/gates.py named the merged core among the schematics, because signoff heads it
   'extracted by the project' and repeats its name as a plain comment. The pattern takes both
   headers, and a cell listed as extracted is not listed again.

make sim on a fresh clone
   In a fresh clone make sim stopped with no file build/layout/sense_core.gds, because the
   design benches depended on the sequencer only, while the configuration simulates the core's
   extraction from the GDS. sim, mc, access and supply now depend on the GDS.

PCell library without psutil
   In the new virtual environment the kit's PCell library printed that psutil was missing,
   twelve times a drawing, because it reads its process chain to decide its one define. psutil
   is among the project's dependencies.

Drawn cells in the array
------------------------

Bench column not in the run's cells
   Once the array listed bit_column in place of fuse_column, array_program_mc, the decks on the
   whole array and the array model's block runs stopped on an unknown subckt fuse_column,
   because signoff puts into a run's cells only the listed cells that the deck instantiates.
   Each of those decks now includes cells/fuse_column.spice and the drawn resistance itself.

Sense signal on the drawn bitline
   With the drawn select, switch, bit column and program cell, the sense signal at the strobe
   9 ns after each select edge fell by about 20 mV: the least over array_mc's 10 samples at
   slow, -40 C went from 46.1 mV to 25.7 mV, and array_access's at slow from 77.6 mV to
   59.8 mV. Each switch's drawing holds 150 fF from bl to its fuse line, so the fifteen other
   columns and park put about 2.4 pF on bl, where the schematic had their junctions alone. A
   copy of the access run at slow with that capacitor taken out of every switch and select read
   73.0 mV, and one without the column outputs' 0.77 pF from bf to their sources and gates
   read 59.7 mV. Every read was still right. The switch's strips carry the read current
   alone, so they were redrawn as narrow Metal1 straps with Metal2 under each strip's own bar,
   which took bl to bf from 150 to 32 fF: array_access at slow then read 70.7 mV and array_mc's
   least over the same 10 samples 38.2 mV.

Array model without a sharp 0 read
   On the drawn bitline the model's strobe run at slow read its first 0, 0.4 of the trip,
   48 mV under VG, short of the 50 mV at which the decision law takes the latch's delay, so
   make array-model stopped. The array's strobe run now takes 0.3 of the trip for that read,
   and the model met its agreement row at every corner (1.0 to 1.9%).

Delay node of the drawn select kicked below vss
   In the program run at fast, -40 C the lv devices of the selects reached 1.399 V (1.363 V on
   the schematic), ren to rm on xrn1 of park's select, and 1.407 V on column 8's at slow with
   VDD at 1.32 V (1.384 V): both over the 1.38 V design target and under the 1.45 V limit. The
   drawing runs the delay node rm on the track beside col, about 1 fF to it, so the fall of col
   pulls rm below vss once xrn2 is off. The select is kept as drawn; a track order with rm away
   from col was not tried.

Floating node left by the joined strips
   The first views.py that joined rppd strips split a capacitor between a strip's inner node and
   one of its ends into a half on that end alone, which the next join then moved back onto the
   node it had just removed. The idle column outputs' views kept a node that only capacitors
   touched, and the read bench's operating point failed on a singular matrix at that node, so
   its walk never finished (32 misreads at slow). A capacitor whose ends meet in the join is now
   dropped, the joins run in a fixed order, and the views' test refuses a capacitor on a node
   that no device reaches.

Drawn column in the 16-fuse read
--------------------------------

Read history over its limit on the drawn column
   With the drawn bit column, header output and switch, the access bench read a history of
   37.8 mV at slow, -40 C, 8 uA, against 20 mV, and 14.6 mV on the schematic; the least sense
   signal of the reads at the fuse limits fell from 24.7 to 2.8 mV, and the mc bench's 300 ohm
   read lost 25 mV of margin at -40 C and 17 mV at 105 C. Decks that took one drawn cell at a
   time put it on the bit devices' drains: 118 fF each to vss in the extraction, against the
   3 fF estimated, and every drain hangs on bf through its fuse, so the column held about 1.9 pF
   more on bf. Without those capacitors the history came back to 14.5 mV. The header output's
   0.86 pF from its drain bus to its sources, gate and substrate added 3.9 mV, and the switch
   nothing. After an open fuse bf sits higher than after a 300 ohm read, by the follower's
   VGS over the two currents, and the bleeds and the fuse take the whole column's charge off it
   through the strobe.

   - First attempt, the drawing: the drains face the sources across 0.22 um on Metal1 and
     0.24 um on Metal2 and Metal3 over every finger. Each strip is now narrow (0.30 um on all
     three) over the half of the device away from its exit, which carries at most half the
     strip's current, so every width stays within the kit's DC figures. The drains fell to
     69 fF each and the history to 30.5 mV at slow, -40 C, 8 uA (23.3 to 30.5 mV over the
     row's four runs). The bit column keeps this drawing.
   - Second attempt, the bleeds: at 2.4 um in place of 3.6 um (about 0.7 kohm) they bound the
     open fuse's bf lower and hold the followers in less weak inversion, and the history fell
     to 18.9 mV, but over 20 mc samples at slow margin_800 at 105 C fell from 33.5 to 23.4 mV
     (limit 30) and the offset sigma rose from 3.6 to 4.6%. Not kept.

   The 16-fuse IP keeps the schematic column with its estimated loads
   (cells/schematic/fuse_column.spice) and the schematic header output, and reads the drawn
   switch; the array, which has no history or margin row, reads every drawn cell. These runs
   were signoff sim runs of the access and mc benches at slow by hand, not CI runs.
