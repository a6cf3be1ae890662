// Power-up sequencer of the 16 by 16 array, which programs one fuse on request and reads the array row by row.
`timescale 1ns/1ps

module otter_fuse_array_seq #(
    parameter int PROG_CYCLES = 250,    // program pulse, clock cycles
    parameter int VWL_CYCLES  = 8,      // settling of vwl after each switch of vsel, clock cycles
    parameter int ROW_TO_PULSE = 4,     // from the programmed row's rise to the pulse, clock cycles
    parameter int WALK_ROWS   = 16      // rows read by the walk, from row 0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         prog,
    input  logic [7:0]   addr,          // column addr[7:4], row addr[3:0]
    input  logic         dout,
    output logic         ren,
    output logic         sae,
    output logic         vsel,
    output logic         pulse,
    output logic [15:0]  wl,
    output logic [15:0]  col,
    output logic         park,          // bitline parked on its dummy load, no column selected
    output logic [15:0]  pcol,
    output logic [255:0] q,             // q[16c + k] is the fuse of row k and column c
    output logic         done
);

    // RESET, PROGRAM REQUEST AND PROGRAM SEQUENCE
    logic        rst_sync_n;
    logic [7:0]  address;
    logic        programming;
    logic        row_on;
    logic [15:0] row_select;
    logic [15:0] column_select;

    otter_fuse_program #(
        .PROG_CYCLES(PROG_CYCLES),
        .VWL_CYCLES(VWL_CYCLES),
        .ROW_TO_PULSE(ROW_TO_PULSE),
        .ADDR_BITS(8)
    ) program_sequence (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr),
        .rst_sync_n(rst_sync_n), .address(address), .vsel(vsel), .pulse(pulse),
        .row_on(row_on), .programming(programming)
    );

    assign row_select    = 16'd1 << address[3:0];
    assign column_select = 16'd1 << address[7:4];

    // WALK
    // Each row has one row cycle, in which the rows change with no column selected, and then
    // sixteen column cycles. The walk stands still while a fuse is programmed, and the program
    // sequence drives the addressed row and its column's program output.
    // park takes the bitline onto a dummy load whenever ren is high and no column is selected,
    // as a seventeenth one-hot select, so the first read of each row starts from a loaded
    // bitline and not from the clamp's unloaded level.
    localparam logic [15:0] WALKED = 16'((17'd1 << WALK_ROWS) - 1);

    logic launch;                       // one cycle with ren high and no row
    logic row_cycle;
    logic column;                       // a column cycle, which the strobe follows
    logic last;                         // the last column of the last row
    logic idle;

    assign idle = !ren && !done;
    assign last = col[15] && wl[WALK_ROWS-1];

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            launch    <= 1'b0;
            ren       <= 1'b0;
            row_cycle <= 1'b0;
            column    <= 1'b0;
            wl        <= '0;
            col       <= '0;
            park      <= 1'b0;
            pcol      <= '0;
            done      <= 1'b0;
        end else if (programming) begin
            wl        <= row_on ? row_select : '0;
            pcol      <= row_on ? column_select : '0;
        end else begin
            launch    <= idle;
            ren       <= idle || (ren && !last);
            row_cycle <= launch || (col[15] && !last);
            column    <= row_cycle || (column && !col[15]);
            col       <= {col[14:0], row_cycle};
            park      <= (idle || (ren && !last)) && !row_cycle && col[14:0] == '0;
            if (launch)       wl <= 16'd1;
            else if (col[15]) wl <= {wl[14:0], 1'b0} & WALKED;
            done      <= done || last;
        end

    // SHADOW REGISTER
    // Each row's sixteen bits have their own gated clock, open only in that row's column
    // cycles, so the bits of the fifteen idle rows see no clock edge. q reads zero until done.
    logic [15:0]  row_enable;
    logic [15:0]  row_clock;
    logic [255:0] shadow;

    assign row_enable = column ? wl : '0;

    for (genvar row = 0; row < 16; row++) begin : rows
        logic [15:0] bits;              // bit c is q[16c + row]

        otter_fuse_clock_gate row_gate (.clk(clk), .enable(row_enable[row]), .gated(row_clock[row]));

        always_ff @(posedge row_clock[row] or negedge rst_sync_n)
            if (!rst_sync_n) bits <= '0;
            else
                for (int c = 0; c < 16; c++)
                    if (col[c]) bits[c] <= dout;

        for (genvar c = 0; c < 16; c++) begin : columns
            assign shadow[16 * c + row] = bits[c];
        end
    end

    assign q = done ? shadow : '0;

    // SENSE STROBE
    otter_fuse_strobe strobe (.clk(clk), .sense(column), .rst_sync_n(rst_sync_n), .sae(sae));

endmodule
