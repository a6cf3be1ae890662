// Self-checking testbench of the sequencer around the real-number model of the read and program paths.
`timescale 1ns/1ps

module tb_otter_fuse_seq;

    localparam real PERIOD      = 20.0;
    localparam int  LAST_CYCLE  = 24;
    localparam logic [15:0] PATTERN = 16'hA5C3;
    localparam logic [15:0] UNPROGRAMMED = 16'h3CA6;  // rows 0, 4, 9 and 15 at 300 ohm

    // The sequencer's defaults, which the gate-level netlist is built with
    localparam int PROG_CYCLES = 250;
    localparam int VWL_CYCLES  = 8;
    localparam int ROW_TO_PULSE = 1;

    // Widths of the shared checks
    localparam int    ADDR_BITS    = 4;
    localparam int    CHECK_BITS   = 16;
    localparam int    OUTPUT_BITS  = 37;
    localparam string OUTPUT_NAMES = "{ren, sae, vsel, pulse, done, wl, q}";

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        prog = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic        dout;
    logic        ren, sae, vsel, pulse, done;
    logic [15:0] wl, q;

    otter_fuse_seq dut (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr), .dout(dout),
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .q(q), .done(done)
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

    // READ AND PROGRAM PATHS
    // Programmed fuses at 1 kohm and unprogrammed ones at 300 ohm, the limits of the
    // specification, on the model at its default parameters
    otter_fuse_model sense (.ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .dout(dout));

    task automatic load_fuses(input logic [15:0] pattern);
        for (int row = 0; row < 16; row++)
            sense.set_fuse(row, pattern[row] ? 1000.0 : 300.0);
    endtask

    // PROGRAM CHECKS
    `include "rtl/tb_program_checks.svh"

    assign watched = {ren, sae, vsel, pulse, done, wl, q};

    task automatic check_safety();
        check_program_states();
        if (pulse !== 1'b1 && sense.current != 0.0)
            unsafe_state($sformatf("program current %g A with pulse low", sense.current));
        passed++;
    endtask

    // EXPECTED OUTPUTS
    // Cycle 0 starts at the first rising edge after rst_n is released. A walk that programs
    // row address starts its read at PROG_WALK instead of READ_WALK.
    task automatic check_cycle(input int cycle, input bit high_phase, input logic [15:0] word,
                               input bit programming, input logic [3:0] address);
        logic [15:0] want_wl, want_q;
        int start;
        string phase;
        phase   = high_phase ? "high" : "low";
        start   = programming ? PROG_WALK : READ_WALK;
        want_wl = (cycle > start && cycle <= start + 16) ? 16'd1 << (cycle - start - 1) : 16'd0;
        if (programming && cycle >= ROW_RISE && cycle < ROW_FALL) want_wl = 16'd1 << address;
        want_q  = (cycle > start + 16) ? word : 16'd0;

        check("ren",   16'(ren),   16'(cycle >= start && cycle <= start + 16), cycle, phase);
        check("sae",   16'(sae),   16'(!high_phase && cycle > start && cycle <= start + 16), cycle, phase);
        check("vsel",  16'(vsel),  16'(programming && cycle >= VSEL_RISE && cycle < VSEL_FALL), cycle, phase);
        check("pulse", 16'(pulse), 16'(programming && cycle >= PULSE_RISE && cycle < PULSE_FALL), cycle, phase);
        check("done",  16'(done),  16'(cycle > start + 16), cycle, phase);
        check("wl",    wl, want_wl, cycle, phase);
        check("q",     q,  want_q,  cycle, phase);
    endtask

    task automatic check_cleared(input int cycle, input string phase);
        check("ren",   16'(ren),   16'd0, cycle, phase);
        check("sae",   16'(sae),   16'd0, cycle, phase);
        check("vsel",  16'(vsel),  16'd0, cycle, phase);
        check("pulse", 16'(pulse), 16'd0, cycle, phase);
        check("done",  16'(done),  16'd0, cycle, phase);
        check("wl",    wl, 16'd0, cycle, phase);
        check("q",     q,  16'd0, cycle, phase);
    endtask

    // A walk releases rst_n in the low phase before cycle 0 and checks both phases of every
    // cycle. With stop_cycle in range, rst_n is asserted 2 ns into that cycle's low phase,
    // and everything must be zero 1 ns later. word is what q must show after the walk; the
    // fuses are loaded by the caller. With swap set, prog and addr change after the release,
    // which the sequencer must ignore.
    task automatic walk(input logic [15:0] word, input bit programming, input logic [3:0] address,
                        input int stop_cycle, input int last_cycle, input bit swap = 1'b0);
        @(negedge clk);
        prog  = programming;
        addr  = address;
        taken = address;
        #(PERIOD / 4) rst_n = 1'b1;

        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4) check_cycle(cycle, 1'b1, word, programming, address);
            if (swap && cycle == 3) begin
                prog = !programming;
                addr = ~address;
            end
            if (cycle == stop_cycle) begin
                #(PERIOD / 4 + 2.0) rst_n = 1'b0;
                #1.0 check_cleared(cycle, "reset");
                return;
            end
            #(PERIOD / 2) check_cycle(cycle, 1'b0, word, programming, address);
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

    // PROGRAMMING
    // The addressed fuse is set to open half-way through its pulse. After the walk the pulse
    // must have lasted PROG_CYCLES falling edges, the fuse must have opened inside it, and
    // q must show the row as programmed with every other row as it was.
    task automatic program_row(inout logic [15:0] word, input logic [3:0] address, input bit swap = 1'b0);
        int count;
        real full;
        real previous_charge [0:15];
        count = pulses;
        for (int row = 0; row < 16; row++) previous_charge[row] = sense.charge[row];
        full  = sense.header_current(address) * PROG_CYCLES * PERIOD * 1.0e-9;
        sense.set_opening_charge(address, 0.5 * full);
        word[address] = 1'b1;

        walk(word, 1'b1, address, -1, PROG_WALK + 22, swap);

        check_that($sformatf("one pulse for row %0d", address), pulses == count + 1);
        check_that($sformatf("pulse of row %0d: %0d cycles, expected %0d", address, last_pulse_cycles,
                             PROG_CYCLES), last_pulse_cycles == PROG_CYCLES);
        check_that($sformatf("pulse of row %0d lasted %0.2f ns", address, pulse_fell - pulse_rose),
                   pulse_fell - pulse_rose > PROG_CYCLES * PERIOD - 0.5 &&
                   pulse_fell - pulse_rose < PROG_CYCLES * PERIOD + 0.5);
        check_that($sformatf("fuse of row %0d opened at %0.1f ns, pulse from %0.1f to %0.1f ns", address,
                             sense.t_opened[address] * 1.0e9, pulse_rose, pulse_fell),
                   sense.t_opened[address] * 1.0e9 > pulse_rose && sense.t_opened[address] * 1.0e9 < pulse_fell);
        for (int row = 0; row < 16; row++)
            if (row != address)
                check_that($sformatf("no program charge on row %0d", row), sense.charge[row] == previous_charge[row]);
    endtask

    // HEADER CURRENT
    // The model's current in the middle of a pulse, before and after the fuse opens
    task automatic check_current(input real want, input string what);
        check_that($sformatf("%s: program current %g A, expected %g A", what, sense.current, want),
                   sense.current > 0.999 * want && sense.current < 1.001 * want);
    endtask

    initial begin
        @(posedge pulse);
        #(PERIOD * PROG_CYCLES / 4) check_current(3.0 / 306.0, "300 ohm fuse");
        #(PERIOD * PROG_CYCLES / 2) check_current(3.0 / 3006.0, "opened fuse");
    end

    // SEQUENCE
    logic [15:0] word;

    initial begin
        #2.0 rst_n = 1'b0;
        #1.0 watch_unknown = 1'b1;
        note_unknown();
        hold_reset(3);

        // reads as built, with prog low and addr ignored
        load_fuses(PATTERN);
        walk(PATTERN, 1'b0, 4'd0, -1, LAST_CYCLE);
        hold_reset(2);
        load_fuses(~PATTERN);
        walk(~PATTERN, 1'b0, 4'd9, -1, LAST_CYCLE);
        hold_reset(2);

        load_fuses(PATTERN);
        walk(PATTERN, 1'b0, 4'd15, 9, LAST_CYCLE);
        hold_reset(2);
        load_fuses(~PATTERN);
        walk(~PATTERN, 1'b0, 4'd0, -1, LAST_CYCLE);

        // reset after done clears the shadow register
        #(PERIOD / 4) rst_n = 1'b0;
        #1.0 check_cleared(-1, "reset after done");
        hold_reset(1);

        // reset in the high phase, with wl and ren high and sae low
        load_fuses(PATTERN);
        walk(PATTERN, 1'b0, 4'd0, -1, 6);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1.0 check_cleared(7, "reset");
        hold_reset(2);

        // one row programmed at a time, each followed by its walk; the second ignores a change
        // of prog and addr after the release
        word = UNPROGRAMMED;
        load_fuses(word);
        program_row(word, 4'd0);
        hold_reset(2);
        program_row(word, 4'd9, 1'b1);
        hold_reset(2);
        program_row(word, 4'd15);
        hold_reset(2);
        walk(word, 1'b0, 4'd4, -1, LAST_CYCLE);
        hold_reset(2);

        // resets while vwl settles and in the pulse, which must leave row 4 intact, since its
        // fuse opens only after 90% of a whole pulse
        sense.set_opening_charge(4, 0.9 * sense.header_current(4) * PROG_CYCLES * PERIOD * 1.0e-9);
        walk(word, 1'b1, 4'd4, VSEL_RISE + 3, PROG_WALK + 22);
        hold_reset(CUT_RESET);
        walk(word, 1'b1, 4'd4, PULSE_RISE + 100, PROG_WALK + 22);
        check_that($sformatf("pulse ended by the reset after %0d cycles", last_pulse_cycles),
                   last_pulse_cycles == 101);
        hold_reset(CUT_RESET);
        check_that("row 4 intact after its cut pulse", sense.t_opened[4] < 0.0);
        walk(word, 1'b0, 4'd4, -1, LAST_CYCLE);
        hold_reset(2);

        // resets after the pulse, with the row still high and while vwl returns; the first
        // pulse adds to the charge of the cut one and opens row 4
        walk(word, 1'b1, 4'd4, PULSE_FALL, PROG_WALK + 22);
        hold_reset(CUT_RESET);
        check_that("row 4 opened by its second pulse", sense.t_opened[4] > 0.0);
        word[4] = 1'b1;
        walk(word, 1'b1, 4'd4, VSEL_FALL + 3, PROG_WALK + 22);
        hold_reset(CUT_RESET);
        walk(word, 1'b0, 4'd4, -1, LAST_CYCLE);
        hold_reset(2);

        note_unknown();
        failed += unknown_outputs;
        $display("unsafe_states = %0d", unsafe);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
