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

    // RESET SYNCHRONISER
    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign rst_sync_n = sync[1];

    // PROGRAM REQUEST
    // prog and addr are taken on every edge up to the one that releases the synchronised
    // reset, and held from then on.
    logic       mode;
    logic [3:0] address;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode    <= 1'b0;
            address <= 4'd0;
        end else if (!rst_sync_n) begin
            mode    <= prog;
            address <= addr;
        end

    // PROGRAM SEQUENCE
    // Steps counted from the first edge after the release, which raises vsel.
    localparam int ROW_START   = VWL_CYCLES;
    localparam int PULSE_START = ROW_START + 1;
    localparam int PULSE_END   = PULSE_START + PROG_CYCLES;
    localparam int ROW_END     = PULSE_END + 1;
    localparam int VSEL_END    = ROW_END + 1;
    localparam int WALK_START  = VSEL_END + VWL_CYCLES;
    localparam int STEP_BITS   = $clog2(WALK_START + 1);

    logic [STEP_BITS-1:0] step;
    logic                 programming;  // from the release until the walk may start
    logic                 row_on;
    logic [15:0]          row_select;

    assign programming = mode && step != STEP_BITS'(WALK_START);
    assign row_on      = programming && step >= STEP_BITS'(ROW_START) && step < STEP_BITS'(ROW_END);
    assign row_select  = 16'd1 << address;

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
    // The gate latch holds during the low phase, so a reset there would leave sae
    // high until the next rising edge; the AND with the synchronised reset drops it at once.
    logic strobe;

`ifdef SYNTHESIS
    logic clk_n;

    sg13g2_inv_1  strobe_clock (.Y(clk_n), .A(clk));
    sg13g2_lgcp_1 strobe_gate  (.GCLK(strobe), .CLK(clk_n), .GATE(sense));
    sg13g2_and2_1 strobe_reset (.X(sae), .A(strobe), .B(rst_sync_n));
`else
    logic sense_latched;

    always_latch
        if (clk) sense_latched = sense;

    assign strobe = !clk && sense_latched;
    assign sae    = strobe && rst_sync_n;
`endif

endmodule
