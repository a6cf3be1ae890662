// Sense strobe in the low phase of every cycle that sense enables, launched by flip-flops.
`timescale 1ns/1ps

module otter_fuse_strobe (
    input  logic clk,
    input  logic sense,
    input  logic rst_sync_n,
    output logic sae
);

    // PHASE FLOPS
    // The strobe rises when the falling-edge flop toggles and falls when the rising-edge flop
    // follows it, so each edge carries a flop's clock-to-output delay, as the wordlines do, and
    // the strobe keeps the clock's high time after its row. Both flops reset at once, so a
    // reset in the low phase drops sae without waiting for an edge.
    logic fall_phase;
    logic rise_phase;

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n)  fall_phase <= 1'b0;
        else if (sense)   fall_phase <= !fall_phase;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)  rise_phase <= 1'b0;
        else              rise_phase <= fall_phase;

    // The two inputs never change together, so the strobe has no glitch
`ifdef SYNTHESIS
    sg13g2_xor2_1 strobe_phase (.X(sae), .A(fall_phase), .B(rise_phase));
`else
    assign sae = fall_phase ^ rise_phase;
`endif

endmodule
