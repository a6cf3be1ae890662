// The access bench's reads on the sequencer and the real-number model, as a list of edges.
`timescale 1ns/1ps

module tb_access #(
    parameter real VDD       = 1.2,
    parameter real VG        = 0.7,
    parameter real VBL       = 0.05,
    parameter real RCL       = 300.0,
    parameter real IREF      = 100.0e-6,
    parameter real IJ        = 0.0,
    parameter real RSEL      = 50.0,
    parameter real RB        = 1000.0,
    parameter real RX        = 40.0e3,
    parameter real CX        = 50.0e-15,
    parameter real T0_HIGH   = 0.5e-9,
    parameter real TAU_HIGH  = 0.1e-9,
    parameter real T0_LOW    = 0.5e-9,
    parameter real TAU_LOW   = 0.1e-9,
    parameter real TSR_SET   = 0.3e-9,
    parameter real TSR_RESET = 0.4e-9,
    parameter real STOP_NS   = 300.0
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dout, ren, sae, vsel, pulse, done;
    logic [15:0] wl, q;

    otter_fuse_seq sequencer (
        .clk(clk), .rst_n(rst_n), .prog(1'b0), .addr(4'd0), .dout(dout),
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .q(q), .done(done)
    );

    otter_fuse_model #(
        .VDD(VDD), .VG(VG), .VBL(VBL), .RCL(RCL), .IREF(IREF), .IJ(IJ), .RSEL(RSEL), .RB(RB),
        .RX(RX), .CX(CX), .T0_HIGH(T0_HIGH), .TAU_HIGH(TAU_HIGH), .T0_LOW(T0_LOW),
        .TAU_LOW(TAU_LOW), .TSR_SET(TSR_SET), .TSR_RESET(TSR_RESET)
    ) sense (
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .dout(dout)
    );

    // CLOCK AND RESET
    // As the access deck: first rising edge at 10 ns, 50 MHz, rst_n released at 25 ns
    initial begin
        #10.0;
        forever begin
            clk = 1'b1;
            #10.0;
            clk = 1'b0;
            #10.0;
        end
    end

    initial #25.0 rst_n = 1'b1;

    // FUSES
    // +rfuseN=OHMS for each row; a row not given is an error
    initial begin
        real ohms;
        for (int row = 0; row < 16; row++) begin
            if (!$value$plusargs($sformatf("rfuse%0d=%%f", row), ohms))
                $fatal(1, "no +rfuse%0d given", row);
            sense.set_fuse(row, ohms);
        end
    end

    // EDGES
    always @(wl) $display("wl %b %0.4f", wl, $realtime);
    always @(sae) $display("sae %b %0.4f", sae, $realtime);
    always @(dout) $display("dout %b %0.4f", dout, $realtime);

    initial begin
        #(STOP_NS);
        $display("end %0.4f", $realtime);
        $finish;
    end

endmodule
