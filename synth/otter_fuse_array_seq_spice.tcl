yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set spice   $kit/spice/sg13g2_stdcell.spice
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set python  python3
if {[info exists ::env(PYTHON)]} {
    set python $::env(PYTHON)
}
set netlist $::env(NETLIST)
set view    $::env(VIEW)
set stem    [file rootname $view]
file mkdir [file dirname $view]
file delete -force $view

# KIT CELLS
exec $python $root/synth/kit_cells.py modules --spice $spice --liberty $liberty $stem.cells.v >@ stdout 2>@ stderr
read_verilog -noblackbox $stem.cells.v

# LOGIC AND DRIVERS
read_verilog $netlist
yosys rename otter_fuse_array_seq otter_fuse_array_seq_logic
read_verilog $root/synth/otter_fuse_array_seq_io.v
hierarchy -check -top otter_fuse_array_seq

# PHYSICAL-ONLY CELLS
tee -q -o $stem.dropped.json stat -json t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_antennanp
delete t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_antennanp

# SUPPLIES
add -global_input VDD 1 *
add -global_input VSS 1 *
setattr -mod -set keep 1 sg13g2_*
setattr -mod -set blackbox 1 sg13g2_*
setattr -mod -unset top otter_fuse_array_seq otter_fuse_array_seq_logic

# FLATTEN
# The idle rows are lumped across the logic and its pin drivers, so the view is one flat module.
flatten otter_fuse_array_seq
delete otter_fuse_array_seq_logic
splitnets -ports -format _
opt_clean -purge
check -assert

# OUTPUT
# The view writer checks every pin and that each kit cell is listed for signoff to supply.
tee -q -o $stem.stat.json stat -json
write_json $stem.json
exec $python $root/synth/array_seq_view.py $stem.json $view --spice $spice --source $netlist \
    --config $root/signoff/otter_fuse_array.toml >@ stdout 2>@ stderr
