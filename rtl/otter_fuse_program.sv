// Reset synchroniser, program request and program sequence shared by both sequencers.
`timescale 1ns/1ps

module otter_fuse_program #(
    parameter int PROG_CYCLES = 250,    // program pulse, clock cycles
    parameter int VWL_CYCLES  = 8,      // settling of vwl after each switch of vsel, clock cycles
    parameter int ROW_TO_PULSE = 1,     // from the addressed row's rise to the pulse, clock cycles
    parameter int ADDR_BITS   = 4
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 prog,
    input  logic [ADDR_BITS-1:0] addr,
    output logic                 rst_sync_n,
    output logic [ADDR_BITS-1:0] address,       // addr as taken at the release
    output logic                 vsel,
    output logic                 pulse,
    output logic                 row_on,        // the addressed row is driven
    output logic                 programming    // from the release until the walk may start
);

    // RESET SYNCHRONISER
    logic [1:0] sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign rst_sync_n = sync[1];

    // PROGRAM REQUEST
    // prog and addr are taken on every edge up to the one that releases the synchronised
    // reset, and held from then on.
    logic mode;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode    <= 1'b0;
            address <= '0;
        end else if (!rst_sync_n) begin
            mode    <= prog;
            address <= addr;
        end

    // PROGRAM SEQUENCE
    // Steps counted from the first edge after the release, which raises vsel.
    localparam int ROW_START   = VWL_CYCLES;
    localparam int PULSE_START = ROW_START + ROW_TO_PULSE;
    localparam int PULSE_END   = PULSE_START + PROG_CYCLES;
    localparam int ROW_END     = PULSE_END + 1;
    localparam int VSEL_END    = ROW_END + 1;
    localparam int WALK_START  = VSEL_END + VWL_CYCLES;
    localparam int STEP_BITS   = $clog2(WALK_START + 1);

    logic [STEP_BITS-1:0] step;

    assign programming = mode && step != STEP_BITS'(WALK_START);
    assign row_on      = programming && step >= STEP_BITS'(ROW_START) && step < STEP_BITS'(ROW_END);

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            step  <= '0;
            vsel  <= 1'b0;
            pulse <= 1'b0;
        end else begin
            if (programming) step <= step + 1'b1;
            vsel  <= programming && step < STEP_BITS'(VSEL_END);
            pulse <= programming && step >= STEP_BITS'(PULSE_START) && step < STEP_BITS'(PULSE_END);
        end

endmodule
