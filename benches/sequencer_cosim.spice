* WORDLINE BUFFERS
* A bench whose row drivers stop short of row 15 sets seq_rows after it includes this view, and
* the buffers of rows 5 to 9 and of rows 10 to 15 are left out where it drives none of those rows.
* Nothing loads such a buffer, and its four MOSFETs cost as much at every time step as any others.
.param seq_rows=16

.subckt otter_fuse_seq vdd vss clk rst_n prog addr0 addr1 addr2 addr3 dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done

* INPUT CELLS
* Of the synthesised netlist's pin cells, the view keeps those that load or drive a node of the
* IP: the input cell on dout and the output buffers below. The cells on the IP's own pins (clk,
* rst_n, prog, addr, q and done) load only the bench's sources or nothing, no figure reads
* their edges, and they took about a fifth of a program run, so the bridges take those pins
* directly. The supply bench and make gates run the synthesised netlist with all its cells.
xin_dout dout_b dout vdd vss sg13g2_buf_1

* BRIDGES AND RTL
* Icarus takes vectors MSB first, so addr3, wl15 and q15 lead their groups. clk is a digital
* node, driven by the bench's digital clock (benches/clock.spice), so it goes to Icarus with no
* bridge.
aadc [rst_n prog addr3 addr2 addr1 addr0 dout_b]
+ [rst_n_d prog_d addr3_d addr2_d addr1_d addr0_d dout_d] seq_adc
aseq [clk rst_n_d prog_d addr3_d addr2_d addr1_d addr0_d dout_d]
+ [ren_d sae_d vsel_d pulse_d wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d
+ wl8_d wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d
+ q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d
+ q6_d q5_d q4_d q3_d q2_d q1_d q0_d done_d] seq_rtl
adac [ren_d sae_d vsel_d pulse_d wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d
+ wl8_d wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d
+ q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d
+ q6_d q5_d q4_d q3_d q2_d q1_d q0_d done_d]
+ [ren_i sae_i vsel_i pulse_i wl15_i wl14_i wl13_i wl12_i wl11_i wl10_i wl9_i
+ wl8_i wl7_i wl6_i wl5_i wl4_i wl3_i wl2_i wl1_i wl0_i
+ q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 q0 done] seq_dac

* OUTPUT BUFFERS
xout_ren ren ren_i vdd vss sg13g2_buf_2
xout_sae sae sae_i vdd vss sg13g2_buf_2
xout_vsel vsel vsel_i vdd vss sg13g2_buf_2
xout_pulse pulse pulse_i vdd vss sg13g2_buf_2
xout_wl0 wl0 wl0_i vdd vss sg13g2_buf_2
xout_wl1 wl1 wl1_i vdd vss sg13g2_buf_2
xout_wl2 wl2 wl2_i vdd vss sg13g2_buf_2
xout_wl3 wl3 wl3_i vdd vss sg13g2_buf_2
xout_wl4 wl4 wl4_i vdd vss sg13g2_buf_2
.if (seq_rows > 5)
xout_wl5 wl5 wl5_i vdd vss sg13g2_buf_2
xout_wl6 wl6 wl6_i vdd vss sg13g2_buf_2
xout_wl7 wl7 wl7_i vdd vss sg13g2_buf_2
xout_wl8 wl8 wl8_i vdd vss sg13g2_buf_2
xout_wl9 wl9 wl9_i vdd vss sg13g2_buf_2
.endif
.if (seq_rows > 10)
xout_wl10 wl10 wl10_i vdd vss sg13g2_buf_2
xout_wl11 wl11 wl11_i vdd vss sg13g2_buf_2
xout_wl12 wl12 wl12_i vdd vss sg13g2_buf_2
xout_wl13 wl13 wl13_i vdd vss sg13g2_buf_2
xout_wl14 wl14 wl14_i vdd vss sg13g2_buf_2
xout_wl15 wl15 wl15_i vdd vss sg13g2_buf_2
.endif

* MODELS
* One threshold at vdd/2, so the adc never hands Icarus an x, which would clock it twice.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["otter_fuse_seq.vvp"] delay=1p

.ends otter_fuse_seq

* RTL LINK
* ngspice lowercases model strings and opens the vvp file from the run folder, so the
* compiled RTL is linked there from $ROOT. A missing file must stop ngspice, because
* d_cosim then leaves every output undriven or hangs. Include this file ahead of the
* deck's own .control section, whose commands run after these. The shell lines avoid
* ';', '>' and '&', which the control language takes for itself. d_cosim opens the file
* at the first analysis, so a deck that needs another build, such as
* build/sequencer/otter_fuse_seq_short.vvp, links it over this one ahead of its tran.
.control
setcs otter_fuse_seq_vvp = "$ROOT/build/sequencer/otter_fuse_seq.vvp"
shell ln -sfn "$otter_fuse_seq_vvp" otter_fuse_seq.vvp
setcs otter_fuse_seq_found = `cat otter_fuse_seq.vvp /dev/null | grep -c vpi_module`
if $otter_fuse_seq_found < 1
  echo "Error: otter_fuse_seq cannot read $otter_fuse_seq_vvp"
  quit 1
end
.endc
