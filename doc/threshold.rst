Trip resistance
===============

This page is written by ``python3 -m otter_fuse.threshold`` (``make threshold``) from its own runs, so edit the script rather than the page.

The threshold bench reads a test fuse on the bench column through the drawn sense core, extracted, on the sequencer's timing at 50 MHz. Each transient reads four rows: 300 ohm, the test fuse, an open fuse and the test fuse again, so X starts one test read from below VG and the other from above it. dout is sampled 0.5 ns before the next wordline edge, where the sequencer captures it. The first two transients read both test rows at 300 ohm and at 1 kohm, which with the 300 ohm and open rows makes eight reads at the limits. Then each test row is bisected until its bracket is within 1 ohm, and the trip is the middle of that bracket. Where a limit misreads, the bracket is widened by steps of 10 upwards (to 1 Mohm) or of 3 downwards before the bisection.

The devices are nominal, with no mismatch. A probe within about half an ohm of the trip is the last that the StrongARM decides, and can still be between 30% and 70% of vdd when sampled. Such a probe is read at half of vdd and counted (undecided probes below), and a run fails if one lies more than 2 ohm from its trip. A read at the limits that is not settled fails the run.

Run
---

``make threshold`` ran 60 runs of ``signoff sim signoff/otter_fuse.toml threshold``, at most 2 at a time with one ngspice thread each, on 2026-12-22. They took 50 min of CPU time and 25 min of wall time, 42 to 75 s a run.

Bias on time
------------

Here ibias is on in the operating point, as it is when it arrives long before the walk.

Trips are in ohm. The misreads column counts the eight reads at the limits of the first two transients, and the search column the 300 ohm and open reads of the later ones, with any probe at or beyond a limit while a bracket is widened. A repeated read is counted once.

============  ===========  =====  =============  ==========  ========  =========  ===
corner        temperature  ibias  after 300 ohm  after open  misreads  in search  run
============  ===========  =====  =============  ==========  ========  =========  ===
tt, 1.2 V     -40 C        8 uA   554.6          546.4       0         0          ok
tt, 1.2 V     -40 C        10 uA  551.2          546.4       0         0          ok
tt, 1.2 V     -40 C        12 uA  549.2          546.4       0         0          ok
tt, 1.2 V     105 C        8 uA   547.1          532.1       0         0          ok
tt, 1.2 V     105 C        10 uA  546.4          534.1       0         0          ok
tt, 1.2 V     105 C        12 uA  545.8          536.2       0         0          ok
slow, 0.9 V   -40 C        8 uA   512.3          468.5       0         0          ok
slow, 0.9 V   -40 C        10 uA  511.6          475.3       0         0          ok
slow, 0.9 V   -40 C        12 uA  511.6          483.5       0         0          ok
slow, 0.9 V   105 C        8 uA   563.5          521.8       0         0          ok
slow, 0.9 V   105 C        10 uA  562.8          530.0       0         0          ok
slow, 0.9 V   105 C        12 uA  563.5          536.9       0         0          ok
fast, 1.32 V  -40 C        8 uA   491.1          490.4       0         0          ok
fast, 1.32 V  -40 C        10 uA  489.7          490.4       0         0          ok
fast, 1.32 V  -40 C        12 uA  489.0          490.4       0         0          ok
fast, 1.32 V  105 C        8 uA   480.1          473.3       0         0          ok
fast, 1.32 V  105 C        10 uA  481.5          477.4       0         0          ok
fast, 1.32 V  105 C        12 uA  482.2          479.4       0         0          ok
sf, 0.9 V     -40 C        8 uA   532.1          516.4       0         0          ok
sf, 0.9 V     -40 C        10 uA  530.0          519.1       0         0          ok
sf, 0.9 V     -40 C        12 uA  530.0          521.8       0         0          ok
sf, 0.9 V     105 C        8 uA   522.5          502.0       0         0          ok
sf, 0.9 V     105 C        10 uA  522.5          506.8       0         0          ok
sf, 0.9 V     105 C        12 uA  523.2          511.6       0         0          ok
fs, 0.9 V     -40 C        8 uA   528.0          511.6       0         0          ok
fs, 0.9 V     -40 C        10 uA  525.9          513.6       0         0          ok
fs, 0.9 V     -40 C        12 uA  525.2          517.0       0         0          ok
fs, 0.9 V     105 C        8 uA   531.4          508.2       0         0          ok
fs, 0.9 V     105 C        10 uA  530.7          512.9       0         0          ok
fs, 0.9 V     105 C        12 uA  530.7          516.4       0         0          ok
============  ===========  =====  =============  ==========  ========  =========  ===

Every read at the limits stayed right in the 30 runs with ibias on time.

The lowest trip is 468.5 ohm (slow, -40 C, 8 uA, after the open fuse) and the highest 563.5 ohm (slow, 105 C, 8 uA, after 300 ohm), which leaves 168.5 ohm above 300 ohm and 436.5 ohm below 1 kohm. The trip after an open fuse less the trip after 300 ohm lies between -43.8 and 1.4 ohm.

3 probes were left undecided near the trip.

Late bias
---------

Here ibias is off in the operating point and steps on with ren, 20 ns before the first wordline, where the ports ask for it at least 100 ns before reset is released. The test read after 300 ohm is then the second read after ibias arrives and the test read after the open fuse the fourth, so the two trips differ mostly by how far the clamp bias has settled. These runs are a record of a use outside the ports, and the design is not changed for them.

============  ===========  =====  =============  ==========  ========  =========  ======
corner        temperature  ibias  after 300 ohm  after open  misreads  in search  run
============  ===========  =====  =============  ==========  ========  =========  ======
tt, 1.2 V     -40 C        8 uA   4790.3         551.9       1         7          ok
tt, 1.2 V     -40 C        10 uA  748.1          547.8       0         0          ok
tt, 1.2 V     -40 C        12 uA  612.1          546.4       0         0          ok
tt, 1.2 V     105 C        8 uA   638.0          534.8       0         0          ok
tt, 1.2 V     105 C        10 uA  590.9          535.5       0         0          ok
tt, 1.2 V     105 C        12 uA  571.7          536.2       0         0          ok
slow, 0.9 V   -40 C        8 uA   none           509.5       1         3          failed
slow, 0.9 V   -40 C        10 uA  none           489.7       1         3          failed
slow, 0.9 V   -40 C        12 uA  979.8          484.9       0         0          ok
slow, 0.9 V   105 C        8 uA   1113.7         532.1       1         5          ok
slow, 0.9 V   105 C        10 uA  746.7          534.1       0         0          ok
slow, 0.9 V   105 C        12 uA  652.4          538.9       0         0          ok
fast, 1.32 V  -40 C        8 uA   613.4          491.1       0         0          ok
fast, 1.32 V  -40 C        10 uA  524.6          490.4       0         0          ok
fast, 1.32 V  -40 C        12 uA  503.4          490.4       0         0          ok
fast, 1.32 V  105 C        8 uA   503.4          474.0       0         0          ok
fast, 1.32 V  105 C        10 uA  494.5          477.4       0         0          ok
fast, 1.32 V  105 C        12 uA  490.4          479.4       0         0          ok
sf, 0.9 V     -40 C        8 uA   none           531.4       1         3          failed
sf, 0.9 V     -40 C        10 uA  1042.0         521.1       1         3          ok
sf, 0.9 V     -40 C        12 uA  643.5          522.5       0         0          ok
sf, 0.9 V     105 C        8 uA   687.3          506.1       0         0          ok
sf, 0.9 V     105 C        10 uA  592.9          508.8       0         0          ok
sf, 0.9 V     105 C        12 uA  560.8          512.3       0         0          ok
fs, 0.9 V     -40 C        8 uA   none           none                             failed
fs, 0.9 V     -40 C        10 uA  668.1          515.0       0         0          ok
fs, 0.9 V     -40 C        12 uA  575.1          517.7       0         0          ok
fs, 0.9 V     105 C        8 uA   611.4          510.9       0         0          ok
fs, 0.9 V     105 C        10 uA  570.4          513.6       0         0          ok
fs, 0.9 V     105 C        12 uA  553.3          517.0       0         0          ok
============  ===========  =====  =============  ==========  ========  =========  ======

7 of the 30 runs with ibias late misread or failed (tt, -40 C, 8 uA, late; slow, -40 C, 8 uA, late; slow, -40 C, 10 uA, late; slow, 105 C, 8 uA, late; sf, -40 C, 8 uA, late; sf, -40 C, 10 uA, late; fs, -40 C, 8 uA, late).

In the 29 late runs with a trip after the open fuse, that trip lies within 41.0 ohm of the same run with ibias on time.

No probe was left undecided near the trip.

Failures
--------

In the messages after_low is the test read after 300 ohm and after_high the one after the open fuse.

- slow, -40 C, 8 uA, late: after_low: every read from 300 to 1e+06 ohm gave 0, so no trip
- slow, -40 C, 10 uA, late: after_low: every read from 300 to 1e+06 ohm gave 0, so no trip
- sf, -40 C, 8 uA, late: after_low: every read from 300 to 1e+06 ohm gave 0, so no trip
- fs, -40 C, 8 uA, late: pass 13, after_low at 1426.27 ohm: dout undecided at 0.430111 V

Figure
------

.. image:: plots/threshold.png

The trips of the same 60 runs on the extracted core, drawn by ``python3 -m otter_fuse.threshold``. A side without a trip is marked by a cross at the top of its panel, and a run that stopped on an undecided read is left out.
