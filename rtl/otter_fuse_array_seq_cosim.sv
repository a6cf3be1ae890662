// Top of the array's sequencer for co-simulation in ngspice, with q in ports of 32 bits.
`timescale 1ns/1ps

// The Icarus shim of ngspice's d_cosim carries each port in one 32-bit word, so a port of
// 256 bits reaches the circuit garbled. Eight ports of 32 bits, q7 (q[255:224]) first, keep
// the order of the bits that the view's bridges take, MSB first.
module otter_fuse_array_seq_cosim #(
    parameter int PROG_CYCLES = 250,
    parameter int VWL_CYCLES  = 8,
    parameter int ROW_TO_PULSE = 4,
    parameter int WALK_ROWS   = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prog,
    input  logic [7:0]  addr,
    input  logic        dout,
    output logic        ren,
    output logic        sae,
    output logic        vsel,
    output logic        pulse,
    output logic [15:0] wl,
    output logic [15:0] col,
    output logic        park,
    output logic [15:0] pcol,
    output logic [31:0] q7,
    output logic [31:0] q6,
    output logic [31:0] q5,
    output logic [31:0] q4,
    output logic [31:0] q3,
    output logic [31:0] q2,
    output logic [31:0] q1,
    output logic [31:0] q0,
    output logic        done
);

    otter_fuse_array_seq #(
        .PROG_CYCLES(PROG_CYCLES),
        .VWL_CYCLES(VWL_CYCLES),
        .ROW_TO_PULSE(ROW_TO_PULSE),
        .WALK_ROWS(WALK_ROWS)
    ) sequencer (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr), .dout(dout),
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .col(col), .park(park), .pcol(pcol),
        .q({q7, q6, q5, q4, q3, q2, q1, q0}), .done(done)
    );

endmodule
