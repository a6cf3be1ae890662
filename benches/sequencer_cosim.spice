.subckt otter_fuse_seq vdd vss clk rst_n prog addr0 addr1 addr2 addr3 dout ren sae vsel pulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ done

* INPUT CELLS
xin_clk clk_b clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_b rst_n vdd vss sg13g2_buf_1
xin_prog prog_b prog vdd vss sg13g2_buf_1
xin_addr0 addr0_b addr0 vdd vss sg13g2_buf_1
xin_addr1 addr1_b addr1 vdd vss sg13g2_buf_1
xin_addr2 addr2_b addr2 vdd vss sg13g2_buf_1
xin_addr3 addr3_b addr3 vdd vss sg13g2_buf_1
xin_dout dout_b dout vdd vss sg13g2_buf_1

* BRIDGES AND RTL
* Icarus takes vectors MSB first, so addr3, wl15 and q15 lead their groups.
aadc [clk_b rst_n_b prog_b addr3_b addr2_b addr1_b addr0_b dout_b]
+ [clk_d rst_n_d prog_d addr3_d addr2_d addr1_d addr0_d dout_d] seq_adc
aseq [clk_d rst_n_d prog_d addr3_d addr2_d addr1_d addr0_d dout_d]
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
+ q15_i q14_i q13_i q12_i q11_i q10_i q9_i q8_i q7_i
+ q6_i q5_i q4_i q3_i q2_i q1_i q0_i done_i] seq_dac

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
xout_wl5 wl5 wl5_i vdd vss sg13g2_buf_2
xout_wl6 wl6 wl6_i vdd vss sg13g2_buf_2
xout_wl7 wl7 wl7_i vdd vss sg13g2_buf_2
xout_wl8 wl8 wl8_i vdd vss sg13g2_buf_2
xout_wl9 wl9 wl9_i vdd vss sg13g2_buf_2
xout_wl10 wl10 wl10_i vdd vss sg13g2_buf_2
xout_wl11 wl11 wl11_i vdd vss sg13g2_buf_2
xout_wl12 wl12 wl12_i vdd vss sg13g2_buf_2
xout_wl13 wl13 wl13_i vdd vss sg13g2_buf_2
xout_wl14 wl14 wl14_i vdd vss sg13g2_buf_2
xout_wl15 wl15 wl15_i vdd vss sg13g2_buf_2
xout_q0 q0 q0_i vdd vss sg13g2_buf_1
xout_q1 q1 q1_i vdd vss sg13g2_buf_1
xout_q2 q2 q2_i vdd vss sg13g2_buf_1
xout_q3 q3 q3_i vdd vss sg13g2_buf_1
xout_q4 q4 q4_i vdd vss sg13g2_buf_1
xout_q5 q5 q5_i vdd vss sg13g2_buf_1
xout_q6 q6 q6_i vdd vss sg13g2_buf_1
xout_q7 q7 q7_i vdd vss sg13g2_buf_1
xout_q8 q8 q8_i vdd vss sg13g2_buf_1
xout_q9 q9 q9_i vdd vss sg13g2_buf_1
xout_q10 q10 q10_i vdd vss sg13g2_buf_1
xout_q11 q11 q11_i vdd vss sg13g2_buf_1
xout_q12 q12 q12_i vdd vss sg13g2_buf_1
xout_q13 q13 q13_i vdd vss sg13g2_buf_1
xout_q14 q14 q14_i vdd vss sg13g2_buf_1
xout_q15 q15 q15_i vdd vss sg13g2_buf_1
xout_done done done_i vdd vss sg13g2_buf_1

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
