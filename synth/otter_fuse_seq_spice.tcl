yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set spice   $kit/spice/sg13g2_stdcell.spice
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set python  python3
if {[info exists ::env(PYTHON)]} {
    set python $::env(PYTHON)
}
# the array's sequencer takes SYNTH_TOP=otter_fuse_array_seq, as in synthesis. VIEW_KIND is
# all (the hierarchy, every cell), rows (flat, rows 1 to 15 of the register as one copy) or
# window (flat, only what the supply bench's window switches on transistors).
set top otter_fuse_seq
if {[info exists ::env(SYNTH_TOP)]} {
    set top $::env(SYNTH_TOP)
}
set kind all
if {[info exists ::env(VIEW_KIND)]} {
    set kind $::env(VIEW_KIND)
}
set config  $root/signoff/[string range $top 0 end-4].toml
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
write_json $stem.logic.json
exec $python $root/synth/seq_view.py pins $stem.logic.json $stem.pins.v --top $top --rtl $root/rtl/$top.sv >@ stdout 2>@ stderr
yosys rename $top ${top}_logic
read_verilog $stem.pins.v
hierarchy -check -top $top

# PHYSICAL-ONLY CELLS
# Fill, decap and antenna cells have no logic function, so they are left out of the view.
tee -q -o $stem.dropped.json stat -json t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_antennanp
delete t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_antennanp

# SUPPLIES
add -global_input VDD 1 *
add -global_input VSS 1 *
setattr -mod -set keep 1 sg13g2_*
setattr -mod -set blackbox 1 sg13g2_*
setattr -mod -unset top $top ${top}_logic

if {$kind eq "all"} {
    splitnets -ports -format _
    opt_clean -purge
    check -assert

    # CHECK
    # An empty connection such as .D() would reach the SPICE as vss, so every input is checked here.
    tee -q -o $stem.stat.json stat -json
    write_json $stem.json
    exec $python $root/synth/kit_cells.py check $stem.json --config $config >@ stdout 2>@ stderr

    # OUTPUT
    write_spice -pos VDD -neg VSS -nc_prefix nc_ $stem.yosys.spice
    set source [open $stem.yosys.spice]
    set target [open $view w]
    puts $target "* Written by synth/otter_fuse_seq_spice.tcl from $netlist. Do not edit."
    fcopy $source $target
    close $source
    close $target
    file delete $stem.yosys.spice
} else {
    # FLATTEN
    # Cells are lumped or held across the logic and its pin drivers, so the view is one flat module.
    flatten $top
    delete ${top}_logic
    splitnets -ports -format _
    opt_clean -purge
    check -assert

    # OUTPUT
    # The view writer checks every pin and that each kit cell is listed for signoff to supply.
    tee -q -o $stem.stat.json stat -json
    write_json $stem.json
    exec $python $root/synth/seq_view.py view $stem.json $view --kind $kind --top $top --spice $spice \
        --liberty $liberty --source $netlist --config $config >@ stdout 2>@ stderr
}
