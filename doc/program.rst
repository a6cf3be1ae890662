Full-length program
===================

The sequencer as built, with its 250-cycle pulse (5 us at 50 MHz), programs row 1 of the
whole circuit, the sense core extracted, and the walk after it runs to done. The bench fuse
opens to 3 kohm once vprog has delivered 36 nC, 90% of the pulse at 8 mA. The figures are
held to the limits of the program rows. These runs are outside CI.

The runs were made on 2026-12-19 by:

- ``signoff sim signoff/otter_fuse.toml program_full --corner slow --out build/program/slow``
- ``signoff sim signoff/otter_fuse.toml program_full --corner fast --out build/program/fast``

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
     - 8.851 to 9.03
     - 0.0009618
     - 0.9562
     - 3.166
     - 0
     - pass
   * - fast
     - 10.55 to 10.75
     - 0.0102
     - 1.429
     - 3.872
     - 0
     - pass
