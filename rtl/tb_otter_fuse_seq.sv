// Self-checking testbench of the read sequencer around the real-number model of the read path.
`timescale 1ns/1ps

module tb_otter_fuse_seq;

    localparam real PERIOD      = 20.0;
    localparam int  LAST_CYCLE  = 24;
    localparam logic [15:0] PATTERN = 16'hA5C3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        dout;
    logic        ren, sae, done;
    logic [15:0] wl, q;

    otter_fuse_seq dut (
        .clk(clk), .rst_n(rst_n), .dout(dout),
        .ren(ren), .sae(sae), .wl(wl), .q(q), .done(done)
    );

    // CLOCK
    // Rising edges at 10 ns + n * PERIOD.
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // READ PATH
    // Programmed fuses at 1 kohm and unprogrammed ones at 300 ohm, the limits of the
    // specification, on the model at its default parameters
    otter_fuse_model sense (.ren(ren), .sae(sae), .wl(wl), .dout(dout));

    task automatic load_fuses(input logic [15:0] pattern);
        for (int row = 0; row < 16; row++)
            sense.set_fuse(row, pattern[row] ? 1000.0 : 300.0);
    endtask

    // SCORE
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    logic        watch_unknown = 1'b0;
    logic [34:0] unknown_seen = '0;

    function automatic logic [34:0] outputs();
        return {ren, sae, done, wl, q};
    endfunction

    task automatic check(input string name, input logic [15:0] got, input logic [15:0] want,
                         input int cycle, input string phase);
        if (got === want) passed++;
        else begin
            failed++;
            $display("FAIL %0t ps cycle %0d %s: %s = %h, expected %h", $time, cycle, phase, name, got, want);
        end
    endtask

    task automatic note_unknown();
        logic [34:0] now;
        now = outputs();
        for (int i = 0; i < 35; i++)
            if ((now[i] === 1'bx || now[i] === 1'bz) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                $display("FAIL %0t ps: output bit %0d of {ren, sae, done, wl, q} is unknown", $time, i);
            end
    endtask

    always @(ren, sae, done, wl, q)
        if (watch_unknown) note_unknown();

    // EXPECTED OUTPUTS
    // Cycle 0 starts at the first rising edge after rst_n is released.
    task automatic check_cycle(input int cycle, input bit high_phase, input logic [15:0] pattern);
        logic [15:0] want_wl, want_q;
        string phase;
        phase   = high_phase ? "high" : "low";
        want_wl = (cycle >= 3 && cycle <= 18) ? 16'd1 << (cycle - 3) : 16'd0;
        want_q  = (cycle >= 19) ? pattern : 16'd0;

        check("ren",  16'(ren),  16'(cycle >= 2 && cycle <= 18), cycle, phase);
        check("sae",  16'(sae),  16'(!high_phase && cycle >= 3 && cycle <= 18), cycle, phase);
        check("done", 16'(done), 16'(cycle >= 19), cycle, phase);
        check("wl",   wl, want_wl, cycle, phase);
        check("q",    q,  want_q,  cycle, phase);
    endtask

    task automatic check_cleared(input int cycle, input string phase);
        check("ren",  16'(ren),  16'd0, cycle, phase);
        check("sae",  16'(sae),  16'd0, cycle, phase);
        check("done", 16'(done), 16'd0, cycle, phase);
        check("wl",   wl, 16'd0, cycle, phase);
        check("q",    q,  16'd0, cycle, phase);
    endtask

    // A walk releases rst_n in the low phase before cycle 0 and checks both phases of every
    // cycle. With stop_cycle in range, rst_n is asserted 2 ns into that cycle's low phase,
    // while sae and a wordline are high, and everything must be zero 1 ns later.
    task automatic walk(input logic [15:0] pattern, input int stop_cycle, input int last_cycle);
        load_fuses(pattern);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4) check_cycle(cycle, 1'b1, pattern);
            if (cycle == stop_cycle) begin
                #(PERIOD / 4 + 2.0) rst_n = 1'b0;
                #1.0 check_cleared(cycle, "reset");
                return;
            end
            #(PERIOD / 2) check_cycle(cycle, 1'b0, pattern);
        end
    endtask

    task automatic hold_reset(input int cycles);
        rst_n = 1'b0;
        repeat (cycles) begin
            @(posedge clk);
            #(PERIOD / 4) check_cleared(-1, "reset high");
            #(PERIOD / 2) check_cleared(-1, "reset low");
        end
    endtask

    // SEQUENCE
    initial begin
        #2.0 rst_n = 1'b0;
        #1.0 watch_unknown = 1'b1;
        note_unknown();
        hold_reset(3);

        walk(PATTERN, -1, LAST_CYCLE);
        hold_reset(2);
        walk(~PATTERN, -1, LAST_CYCLE);
        hold_reset(2);

        walk(PATTERN, 9, LAST_CYCLE);
        hold_reset(2);
        walk(~PATTERN, -1, LAST_CYCLE);

        // reset after done clears the shadow register
        #(PERIOD / 4) rst_n = 1'b0;
        #1.0 check_cleared(-1, "reset after done");
        hold_reset(1);

        // reset in the high phase, with wl and ren high and sae low
        walk(PATTERN, -1, 6);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1.0 check_cleared(7, "reset");
        hold_reset(2);

        note_unknown();
        failed += unknown_outputs;
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
