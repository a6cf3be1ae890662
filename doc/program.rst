Full-length program
===================

The sequencer as built, with its 250-cycle pulse (5 us at 50 MHz), programs row 1 of the
whole circuit, the sense core extracted, and the walk after it runs to done. The bench fuse
opens to 3 kohm once vprog has delivered 36 nC, 90% of the pulse at 8 mA. The figures are
held to the limits of the program rows. These runs are outside CI.

The runs were made on 2026-12-20 by:

- ``signoff sim signoff/otter_fuse.toml program_full --corner slow --out build/program/slow``
- ``signoff sim signoff/otter_fuse.toml program_full --corner fast --out build/program/fast``
- ``signoff sim signoff/otter_fuse.toml program_full --corner fast --at temp=-40 --out build/program/fast_cold``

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
     - 9.118 to 9.277
     - 0.0008256
     - 1.04
     - 3.094
     - 0
     - pass
   * - fast
     - 10.67 to 10.91
     - 0.01013
     - 1.347
     - 3.725
     - 0
     - pass
   * - fast_temp_-40.0
     - 10.85 to 11.08
     - 0.001325
     - 1.346
     - 3.732
     - 0
     - pass

The worst stress of each run, where the post found it:

- slow, lv: 1.04 V, d-b of xip.xheader.xreference.xnc at 251.5 ns
- slow, hv: 3.094 V, d-s of xip.xdriver1.xmc at 5270.4 ns
- fast, lv: 1.347 V, d-s of xip.xsupply.xrnl at 5471.2 ns
- fast, hv: 3.725 V, d-s of xip.xsupply.xvs at 70.8 ns
- fast_temp_-40.0, lv: 1.346 V, d-s of xip.xsupply.xrnl at 5471.0 ns
- fast_temp_-40.0, hv: 3.732 V, d-s of xip.xsupply.xvs at 70.7 ns
