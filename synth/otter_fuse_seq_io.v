// Kit input buffers and output drivers around the synthesised sequencer, as one SPICE view.

module otter_fuse_seq (VDD, VSS, clk, rst_n, prog, addr0, addr1, addr2, addr3, dout, ren, sae, vsel, pulse,
  wl0, wl1, wl2, wl3, wl4, wl5, wl6, wl7, wl8, wl9, wl10, wl11, wl12, wl13, wl14, wl15,
  q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15,
  done);
  input VDD, VSS, clk, rst_n, prog, addr0, addr1, addr2, addr3, dout;
  output ren, sae, vsel, pulse, done;
  output wl0, wl1, wl2, wl3, wl4, wl5, wl6, wl7, wl8, wl9, wl10, wl11, wl12, wl13, wl14, wl15;
  output q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15;

  wire clk_b, rst_n_b, prog_b, dout_b;
  wire [3:0] addr_b;
  wire ren_i, sae_i, vsel_i, pulse_i, done_i;
  wire [15:0] wl_i, q_i;

  // INPUT BUFFERS
  sg13g2_buf_1 xin_clk (.A(clk), .X(clk_b));
  sg13g2_buf_1 xin_rst_n (.A(rst_n), .X(rst_n_b));
  sg13g2_buf_1 xin_prog (.A(prog), .X(prog_b));
  sg13g2_buf_1 xin_addr0 (.A(addr0), .X(addr_b[0]));
  sg13g2_buf_1 xin_addr1 (.A(addr1), .X(addr_b[1]));
  sg13g2_buf_1 xin_addr2 (.A(addr2), .X(addr_b[2]));
  sg13g2_buf_1 xin_addr3 (.A(addr3), .X(addr_b[3]));
  sg13g2_buf_1 xin_dout (.A(dout), .X(dout_b));

  // LOGIC
  otter_fuse_seq_logic xlogic (.clk(clk_b), .rst_n(rst_n_b), .prog(prog_b), .addr(addr_b), .dout(dout_b),
    .ren(ren_i), .sae(sae_i), .vsel(vsel_i), .pulse(pulse_i), .wl(wl_i), .q(q_i), .done(done_i));

  // OUTPUT DRIVERS
  sg13g2_buf_2 xout_ren (.A(ren_i), .X(ren));
  sg13g2_buf_2 xout_sae (.A(sae_i), .X(sae));
  sg13g2_buf_2 xout_vsel (.A(vsel_i), .X(vsel));
  sg13g2_buf_2 xout_pulse (.A(pulse_i), .X(pulse));
  sg13g2_buf_2 xout_wl0 (.A(wl_i[0]), .X(wl0));
  sg13g2_buf_2 xout_wl1 (.A(wl_i[1]), .X(wl1));
  sg13g2_buf_2 xout_wl2 (.A(wl_i[2]), .X(wl2));
  sg13g2_buf_2 xout_wl3 (.A(wl_i[3]), .X(wl3));
  sg13g2_buf_2 xout_wl4 (.A(wl_i[4]), .X(wl4));
  sg13g2_buf_2 xout_wl5 (.A(wl_i[5]), .X(wl5));
  sg13g2_buf_2 xout_wl6 (.A(wl_i[6]), .X(wl6));
  sg13g2_buf_2 xout_wl7 (.A(wl_i[7]), .X(wl7));
  sg13g2_buf_2 xout_wl8 (.A(wl_i[8]), .X(wl8));
  sg13g2_buf_2 xout_wl9 (.A(wl_i[9]), .X(wl9));
  sg13g2_buf_2 xout_wl10 (.A(wl_i[10]), .X(wl10));
  sg13g2_buf_2 xout_wl11 (.A(wl_i[11]), .X(wl11));
  sg13g2_buf_2 xout_wl12 (.A(wl_i[12]), .X(wl12));
  sg13g2_buf_2 xout_wl13 (.A(wl_i[13]), .X(wl13));
  sg13g2_buf_2 xout_wl14 (.A(wl_i[14]), .X(wl14));
  sg13g2_buf_2 xout_wl15 (.A(wl_i[15]), .X(wl15));
  sg13g2_buf_1 xout_q0 (.A(q_i[0]), .X(q0));
  sg13g2_buf_1 xout_q1 (.A(q_i[1]), .X(q1));
  sg13g2_buf_1 xout_q2 (.A(q_i[2]), .X(q2));
  sg13g2_buf_1 xout_q3 (.A(q_i[3]), .X(q3));
  sg13g2_buf_1 xout_q4 (.A(q_i[4]), .X(q4));
  sg13g2_buf_1 xout_q5 (.A(q_i[5]), .X(q5));
  sg13g2_buf_1 xout_q6 (.A(q_i[6]), .X(q6));
  sg13g2_buf_1 xout_q7 (.A(q_i[7]), .X(q7));
  sg13g2_buf_1 xout_q8 (.A(q_i[8]), .X(q8));
  sg13g2_buf_1 xout_q9 (.A(q_i[9]), .X(q9));
  sg13g2_buf_1 xout_q10 (.A(q_i[10]), .X(q10));
  sg13g2_buf_1 xout_q11 (.A(q_i[11]), .X(q11));
  sg13g2_buf_1 xout_q12 (.A(q_i[12]), .X(q12));
  sg13g2_buf_1 xout_q13 (.A(q_i[13]), .X(q13));
  sg13g2_buf_1 xout_q14 (.A(q_i[14]), .X(q14));
  sg13g2_buf_1 xout_q15 (.A(q_i[15]), .X(q15));
  sg13g2_buf_1 xout_done (.A(done_i), .X(done));

endmodule
