Trip resistance
===============

This page is written by ``python3 -m otter_fuse.threshold`` (``make threshold``) from its own runs, so edit the script rather than the page.

The threshold bench reads a test fuse on the bench column through the drawn sense core, extracted, on the sequencer's timing at 50 MHz. Each transient reads four rows: 300 ohm, the test fuse, an open fuse and the test fuse again, so X starts one test read from below VG and the other from above it. dout is sampled 0.5 ns before the next wordline edge, where the sequencer captures it. The first two transients read both test rows at 300 ohm and at 1 kohm, which with the 300 ohm and open rows makes eight reads at the limits. Then each test row is bisected until its bracket is within 1 ohm, and the trip is the middle of that bracket. Where a limit misreads, the bracket is widened by steps of 10 upwards (to 1 Mohm) or of 3 downwards before the bisection.

The devices are nominal, with no mismatch. A probe within about half an ohm of the trip is the last that the StrongARM decides, and can still be between 30% and 70% of vdd when sampled. Such a probe is read at half of vdd and counted (undecided probes below), and a run fails if one lies more than 2 ohm from its trip. A read at the limits that is not settled fails the run.

Run
---

``make threshold`` ran 60 runs of ``signoff sim signoff/otter_fuse.toml threshold``, at most 2 at a time with one ngspice thread each, on 2026-12-19. They took 105 min of CPU time and 54 min of wall time, 74 to 144 s a run.

Bias on time
------------

Here ibias is on in the operating point, as it is when it arrives long before the walk.

Trips are in ohm. The misreads column counts the eight reads at the limits of the first two transients, and the search column the 300 ohm and open reads of the later ones, with any probe at or beyond a limit while a bracket is widened. A repeated read is counted once.

============  ===========  =====  =============  ==========  ========  =========  ===
corner        temperature  ibias  after 300 ohm  after open  misreads  in search  run
============  ===========  =====  =============  ==========  ========  =========  ===
tt, 1.2 V     -40 C        8 uA   556.7          547.1       0         0          ok
tt, 1.2 V     -40 C        10 uA  554.0          547.1       0         0          ok
tt, 1.2 V     -40 C        12 uA  551.9          547.1       0         0          ok
tt, 1.2 V     105 C        8 uA   554.6          541.6       0         0          ok
tt, 1.2 V     105 C        10 uA  553.3          543.7       0         0          ok
tt, 1.2 V     105 C        12 uA  552.6          545.1       0         0          ok
slow, 0.9 V   -40 C        8 uA   618.9          598.4       0         0          ok
slow, 0.9 V   -40 C        10 uA  614.1          599.8       0         0          ok
slow, 0.9 V   -40 C        12 uA  610.7          599.8       0         0          ok
slow, 0.9 V   105 C        8 uA   614.8          594.3       0         0          ok
slow, 0.9 V   105 C        10 uA  611.4          597.7       0         0          ok
slow, 0.9 V   105 C        12 uA  610.0          599.1       0         0          ok
fast, 1.32 V  -40 C        8 uA   493.1          489.0       0         0          ok
fast, 1.32 V  -40 C        10 uA  491.7          489.7       0         0          ok
fast, 1.32 V  -40 C        12 uA  491.7          489.7       0         0          ok
fast, 1.32 V  105 C        8 uA   489.0          482.9       0         0          ok
fast, 1.32 V  105 C        10 uA  489.7          485.6       0         0          ok
fast, 1.32 V  105 C        12 uA  490.4          487.0       0         0          ok
sf, 0.9 V     -40 C        8 uA   551.2          543.0       0         0          ok
sf, 0.9 V     -40 C        10 uA  548.5          543.0       0         0          ok
sf, 0.9 V     -40 C        12 uA  546.4          543.0       0         0          ok
sf, 0.9 V     105 C        8 uA   545.1          533.4       0         0          ok
sf, 0.9 V     105 C        10 uA  543.7          536.2       0         0          ok
sf, 0.9 V     105 C        12 uA  543.7          537.5       0         0          ok
fs, 0.9 V     -40 C        8 uA   556.0          547.8       0         0          ok
fs, 0.9 V     -40 C        10 uA  552.6          547.8       0         0          ok
fs, 0.9 V     -40 C        12 uA  550.5          547.1       0         0          ok
fs, 0.9 V     105 C        8 uA   554.0          540.3       0         0          ok
fs, 0.9 V     105 C        10 uA  551.9          542.3       0         0          ok
fs, 0.9 V     105 C        12 uA  550.5          543.7       0         0          ok
============  ===========  =====  =============  ==========  ========  =========  ===

Every read at the limits stayed right in the 30 runs with ibias on time.

The lowest trip is 482.9 ohm (fast, 105 C, 8 uA, after the open fuse) and the highest 618.9 ohm (slow, -40 C, 8 uA, after 300 ohm), which leaves 182.9 ohm above 300 ohm and 381.1 ohm below 1 kohm. The trip after an open fuse less the trip after 300 ohm lies between -20.5 and -2.1 ohm.

No probe was left undecided near the trip.

Late bias
---------

Here ibias is off in the operating point and steps on with ren, 20 ns before the first wordline, where the ports ask for it at least 100 ns before reset is released. The test read after 300 ohm is then the second read after ibias arrives and the test read after the open fuse the fourth, so the two trips differ mostly by how far the clamp bias has settled. These runs are a record of a use outside the ports, and the design is not changed for them.

============  ===========  =====  =============  ==========  ========  =========  ======
corner        temperature  ibias  after 300 ohm  after open  misreads  in search  run
============  ===========  =====  =============  ==========  ========  =========  ======
tt, 1.2 V     -40 C        8 uA   1481.8         549.2       1         6          ok
tt, 1.2 V     -40 C        10 uA  638.7          547.8       0         0          ok
tt, 1.2 V     -40 C        12 uA  576.5          547.1       0         0          ok
tt, 1.2 V     105 C        8 uA   605.9          543.0       0         0          ok
tt, 1.2 V     105 C        10 uA  576.5          544.4       0         0          ok
tt, 1.2 V     105 C        12 uA  564.9          545.8       0         0          ok
slow, 0.9 V   -40 C        8 uA   none           610.7       1         3          failed
slow, 0.9 V   -40 C        10 uA  none           none                             failed
slow, 0.9 V   -40 C        12 uA  804.1          600.4       0         0          ok
slow, 0.9 V   105 C        8 uA   914.2          599.8       0         0          ok
slow, 0.9 V   105 C        10 uA  708.4          599.8       0         0          ok
slow, 0.9 V   105 C        12 uA  654.4          600.4       0         0          ok
fast, 1.32 V  -40 C        8 uA   549.9          489.7       0         0          ok
fast, 1.32 V  -40 C        10 uA  506.1          489.7       0         0          ok
fast, 1.32 V  -40 C        12 uA  496.5          489.7       0         0          ok
fast, 1.32 V  105 C        8 uA   502.7          482.9       0         0          ok
fast, 1.32 V  105 C        10 uA  497.2          485.6       0         0          ok
fast, 1.32 V  105 C        12 uA  494.5          487.0       0         0          ok
sf, 0.9 V     -40 C        8 uA   none           547.1       1         3          failed
sf, 0.9 V     -40 C        10 uA  755.6          543.7       0         0          ok
sf, 0.9 V     -40 C        12 uA  590.2          543.0       0         0          ok
sf, 0.9 V     105 C        8 uA   637.4          535.5       0         0          ok
sf, 0.9 V     105 C        10 uA  580.6          536.9       0         0          ok
sf, 0.9 V     105 C        12 uA  561.5          537.5       0         0          ok
fs, 0.9 V     -40 C        8 uA   964.8          549.9       0         0          ok
fs, 0.9 V     -40 C        10 uA  616.2          548.5       0         0          ok
fs, 0.9 V     -40 C        12 uA  571.0          547.1       0         0          ok
fs, 0.9 V     105 C        8 uA   600.4          541.6       0         0          ok
fs, 0.9 V     105 C        10 uA  573.8          543.0       0         0          ok
fs, 0.9 V     105 C        12 uA  562.2          543.7       0         0          ok
============  ===========  =====  =============  ==========  ========  =========  ======

4 of the 30 runs with ibias late misread or failed (tt, -40 C, 8 uA, late; slow, -40 C, 8 uA, late; slow, -40 C, 10 uA, late; sf, -40 C, 8 uA, late).

In the 29 late runs with a trip after the open fuse, that trip lies within 12.3 ohm of the same run with ibias on time.

No probe was left undecided near the trip.

Failures
--------

In the messages after_low is the test read after 300 ohm and after_high the one after the open fuse.

- slow, -40 C, 8 uA, late: after_low: every read from 300 to 1e+06 ohm gave 0, so no trip
- slow, -40 C, 10 uA, late: pass 4, after_low at 1e+06 ohm: dout undecided at 0.520873 V
- sf, -40 C, 8 uA, late: after_low: every read from 300 to 1e+06 ohm gave 0, so no trip

Figure
------

.. image:: plots/threshold.png

The trips of the same 60 runs on the extracted core, drawn by ``python3 -m otter_fuse.threshold``. A side without a trip is marked by a cross at the top of its panel, and a run that stopped on an undecided read is left out.
