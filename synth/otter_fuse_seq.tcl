yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  $root/build/synth
if {[info exists ::env(SYNTH_DIR)]} {
    set output $::env(SYNTH_DIR)
}
file mkdir $output

# READ
read_liberty -lib $liberty
set sources {}
foreach name {otter_fuse_clock_gate otter_fuse_strobe otter_fuse_program otter_fuse_seq} {
    lappend sources $root/rtl/$name.sv
}
read_slang -D SYNTHESIS --top otter_fuse_seq {*}$sources
hierarchy -check -top otter_fuse_seq

# SYNTHESIS
synth -top otter_fuse_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# TIES AND CLEANUP
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# OUTPUT
tee -o $output/otter_fuse_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/otter_fuse_seq.v
