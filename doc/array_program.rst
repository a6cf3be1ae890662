Full-length program of the array
================================

The array's sequencer as built, with its 250-cycle pulse (5 us at 50 MHz), programs fuse
(1, 15) of the far column of the whole array, every row and column on transistors and the
sense core extracted, and the whole 274-cycle walk after it runs to done. The bench fuse
opens to 3 kohm once vprog has delivered 36 nC, 90% of the pulse at 8 mA. The figures are
held to the limits of the array's program rows. These runs are outside CI.

The runs were made on 2026-12-20 by:

- ``signoff sim signoff/otter_fuse_array.toml array_program_full --corner slow --out build/array_program/slow``
- ``signoff sim signoff/otter_fuse_array.toml array_program_full --corner fast --out build/array_program/fast``

.. list-table::
   :header-rows: 1

   * - run
     - program current, mA
     - unselected fuse, uA
     - lv, V
     - hv, V
     - misreads
     - result
   * - slow
     - 9.02 to 9.179
     - 0.0009002
     - 1.029
     - 3.086
     - 0
     - pass
   * - fast
     - 10.53 to 10.76
     - 0.009604
     - 1.383
     - 3.725
     - 0
     - pass

The worst stress of each run, where the post found it:

- slow, lv: 1.029 V, d-b of xip.xheader.xnc at 311.5 ns
- slow, hv: 3.086 V, d-g of xip.xsupply.xvs at 71.9 ns
- fast, lv: 1.383 V, g-s of xip.xsupply.xpp1 at 5333.2 ns
- fast, hv: 3.725 V, d-s of xip.xsupply.xvs at 70.8 ns
