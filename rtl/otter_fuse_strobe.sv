// Sense strobe in the low phase of every cycle that sense enables.
`timescale 1ns/1ps

module otter_fuse_strobe (
    input  logic clk,
    input  logic sense,
    input  logic rst_sync_n,
    output logic sae
);

    // The gate latch holds during the low phase, so a reset there would leave sae
    // high until the next rising edge; the AND with the synchronised reset drops it at once.
    logic clk_n;
    logic strobe;

`ifdef SYNTHESIS
    sg13g2_inv_1  strobe_clock (.Y(clk_n), .A(clk));
    sg13g2_and2_1 strobe_reset (.X(sae), .A(strobe), .B(rst_sync_n));
`else
    assign clk_n = !clk;
    assign sae   = strobe && rst_sync_n;
`endif

    otter_fuse_clock_gate strobe_gate (.clk(clk_n), .enable(sense), .gated(strobe));

endmodule
