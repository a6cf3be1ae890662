Supply current by block
=======================

We split the supply current of both IPs at tt, 1.2 V, 27 C and 50 MHz, every fuse at 300 ohm,
on the stimulus and over the window of each IP's own supply bench. Each block's vdd pins are
moved onto a node of their own, fed from vdd through a 1 milliohm sense resistor, and the
resistor's current is averaged like the total. A resistor adds no branch equation, so the
operating point is found as in the plain bench, where 0 V sources in the same places stalled
it. The runs are outside CI, and this file is written from them by ``make supply-breakdown``
on 2026-12-20.

Notes on the split:

- The wordline supply's current holds the charge that the row drivers take from vwl at each
  row edge, so the row edges show mostly under wl_supply and only their VDD-domain part under
  the row drivers.
- The bias source hangs on vdd in both benches, so its 10 uA into ibias, shared by the sense
  core's clamp bias and the header's reference, is a line of its own.
- The sequencer's line holds its input buffers and its pin drivers. In the array the rows of
  the shadow register that the window does not read are one copy at m = 15.

otter_fuse
----------

The window is rows 0 to 3 of the walk, from the rise of wl0 to that of wl4. The run was made by:

- ``signoff sim signoff/otter_fuse_breakdown.toml supply_breakdown -j 1 --corner tt --out build/supply_breakdown/otter_fuse``

.. list-table::
   :header-rows: 1

   * - block
     - current, uA
     - share of the total
   * - sequencer on the kit's transistors
     - 85.49
     - 19.4%
   * - row drivers
     - 29.96
     - 6.8%
   * - wordline supply (vwl, which charges the rows)
     - 84.21
     - 19.1%
   * - sense core
     - 229.8
     - 52.2%
   * - idle program header
     - 0.001504
     - 0.0%
   * - bias source on vdd (10 uA and 1 Mohm)
     - 10.85
     - 2.5%
   * - sum of the blocks
     - 440.3
     - 100.0%
   * - total from the vdd source
     - 440.3
     - 100%

otter_fuse_array
----------------

The window is the sixteen column cycles of row 0 and the row cycle of row 1, 340 ns from just
before the edge that selects column 0. The run was made by:

- ``signoff sim signoff/otter_fuse_array_breakdown.toml supply_breakdown -j 1 --corner tt --out build/supply_breakdown/otter_fuse_array``

.. list-table::
   :header-rows: 1

   * - block
     - current, uA
     - share of the total
   * - sequencer on the kit's transistors
     - 195.3
     - 37.3%
   * - row drivers
     - 7.181
     - 1.4%
   * - wordline supply (vwl, which charges the rows)
     - 32.54
     - 6.2%
   * - sense core
     - 233.4
     - 44.5%
   * - column selects and park
     - 44.98
     - 8.6%
   * - idle program header
     - 0.005733
     - 0.0%
   * - bias source on vdd (10 uA and 1 Mohm)
     - 10.84
     - 2.1%
   * - sum of the blocks
     - 524.2
     - 100.0%
   * - total from the vdd source
     - 524.2
     - 100%
