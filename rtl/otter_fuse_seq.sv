// Power-up sequencer that programs one fuse on request and walks the 16 rows into the shadow register.
`timescale 1ns/1ps

module otter_fuse_seq #(
    parameter int PROG_CYCLES = 250,    // program pulse, clock cycles
    parameter int VWL_CYCLES  = 8       // settling of vwl after each switch of vsel, clock cycles
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prog,
    input  logic [3:0]  addr,
    input  logic        dout,
    output logic        ren,
    output logic        sae,
    output logic        vsel,
    output logic        pulse,
    output logic [15:0] wl,
    output logic [15:0] q,
    output logic        done
);

    // RESET, PROGRAM REQUEST AND PROGRAM SEQUENCE
    logic        rst_sync_n;
    logic [3:0]  address;
    logic        programming;
    logic        row_on;
    logic [15:0] row_select;

    otter_fuse_program #(
        .PROG_CYCLES(PROG_CYCLES),
        .VWL_CYCLES(VWL_CYCLES),
        .ADDR_BITS(4)
    ) program_sequence (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr),
        .rst_sync_n(rst_sync_n), .address(address), .vsel(vsel), .pulse(pulse),
        .row_on(row_on), .programming(programming)
    );

    assign row_select = 16'd1 << address;

    // ROW WALK
    // The walk stands still while a fuse is programmed, and the program sequence drives the rows.
    logic launch;                       // one cycle with ren high and no row
    logic sense;                        // strobe enable, one cycle a row
    logic idle;

    assign idle = !ren && !done;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            launch <= 1'b0;
            ren    <= 1'b0;
            wl     <= '0;
            sense  <= 1'b0;
            done   <= 1'b0;
        end else if (programming) begin
            wl     <= row_on ? row_select : '0;
        end else begin
            launch <= idle;
            ren    <= idle || (ren && !wl[15]);
            wl     <= {wl[14:0], launch};
            sense  <= launch || (sense && !wl[15]);
            done   <= done || wl[15];
        end

    // SHADOW REGISTER
    // q reads zero until done, so a half-read word never reaches the SoC
    logic [15:0] shadow;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) shadow <= '0;
        else
            for (int row = 0; row < 16; row++)
                if (wl[row]) shadow[row] <= dout;

    assign q = done ? shadow : '0;

    // SENSE STROBE
    otter_fuse_strobe strobe (.clk(clk), .sense(sense), .rst_sync_n(rst_sync_n), .sae(sae));

endmodule
