// Power-up read sequencer that walks the 16 fuse rows into the shadow register.
`timescale 1ns/1ps

module otter_fuse_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    output logic        ren,
    output logic        sae,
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

    // ROW WALK
    logic launch;                       // one cycle with ren high and no row
    logic sense;                        // strobe enable, cycles 3 to 18
    logic idle;

    assign idle = !ren && !done;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            launch <= 1'b0;
            ren    <= 1'b0;
            wl     <= '0;
            sense  <= 1'b0;
            done   <= 1'b0;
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
