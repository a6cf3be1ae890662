yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  $root/build/synth
if {[info exists ::env(SYNTH_DIR)]} {
    set output $::env(SYNTH_DIR)
}
# the array's sequencer is synthesised by the same script with SYNTH_TOP=otter_fuse_array_seq
set top otter_fuse_seq
if {[info exists ::env(SYNTH_TOP)]} {
    set top $::env(SYNTH_TOP)
}
file mkdir $output

# READ
read_liberty -lib $liberty
set sources {}
set modules [list otter_fuse_strobe otter_fuse_program $top]
if {$top ne "otter_fuse_seq"} {
    set modules [linsert $modules 0 otter_fuse_clock_gate]
}
foreach name $modules {
    lappend sources $root/rtl/$name.sv
}
read_slang -D SYNTHESIS --top $top {*}$sources
hierarchy -check -top $top

# SYNTHESIS
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# TIES AND CLEANUP
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# OUTPUT
tee -o $output/$top.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/$top.v
