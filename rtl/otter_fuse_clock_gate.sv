// Clock gate that passes a high phase of clk when enable was high through the low phase before it.
`timescale 1ns/1ps

module otter_fuse_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.GCLK(gated), .CLK(clk), .GATE(enable));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated = clk && enable_latched;
`endif

endmodule
