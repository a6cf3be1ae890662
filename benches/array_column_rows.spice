* LUMPED COLUMN
* Rows 0 and 1 as drawn and rows 2 to 15 merged into one device on gidle with their extracted
* capacitance summed (bit_column_rows, a view of the drawn column that make all writes). The
* bench fuses hang from the landings of the drawn resistance, as in cells/fuse_column.spice, and
* rows 2 to 15 share one landing where row 2's strap leaves the fuse line and one fuse of a
* fourteenth of 300 ohm (bit_column_wires_rows).
.include build/views/bit_column_rows.spice
.include build/views/bit_column_wires_rows.spice
.subckt array_column_rows bf g0 g1 gidle vss r0=300 r1=300
xwires bf l0 l1 lidle bit_column_wires_rows
rf0 l0 f0 {r0}
rf1 l1 f1 {r1}
rfidle lidle fidle {300/14}
xbits bf f0 f1 fidle g0 g1 gidle vss bit_column_rows
.ends array_column_rows
