// Self-checking testbench of the array's sequencer around the real-number model of the array.
`timescale 1ns/1ps

module tb_otter_fuse_array_seq #(
    parameter int WALK_ROWS   = 16,
    parameter int PROG_CYCLES = 250
);

    localparam real PERIOD      = 20.0;
    localparam int  VWL_CYCLES  = 8;
    localparam int  ROW_TO_PULSE = 4;

    // WALK
    // Cycles from the first rising edge after the release of rst_n. The synchronised reset is
    // released by edge 1, and the walk takes WALK_CYCLES from there to done.
    localparam int ROW_CYCLES  = 17;
    localparam int WALK_CYCLES = 2 + ROW_CYCLES * WALK_ROWS;
    localparam int AFTER_DONE  = 3;     // cycles checked after done
    localparam int CUT_PULSE   = PROG_CYCLES * 2 / 5;       // cycles of pulse before a reset cuts it

    // Widths of the shared checks
    localparam int    ADDR_BITS    = 8;
    localparam int    CHECK_BITS   = 256;
    localparam int    OUTPUT_BITS  = 310;
    localparam string OUTPUT_NAMES = "{ren, sae, vsel, pulse, park, done, wl, col, pcol, q}";

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         prog = 1'b0;
    logic [7:0]   addr = 8'd0;
    logic         dout;
    logic         ren, sae, vsel, pulse, park, done;
    logic [15:0]  wl, col, pcol;
    logic [255:0] q;

    otter_fuse_array_seq #(.PROG_CYCLES(PROG_CYCLES), .ROW_TO_PULSE(ROW_TO_PULSE), .WALK_ROWS(WALK_ROWS)) dut (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr), .dout(dout),
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .wl(wl), .col(col), .park(park),
        .pcol(pcol), .q(q), .done(done)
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

    // FUSE ARRAY
    // fuse[k][c] is what fuse (k, c) must read as. Programmed fuses are loaded at 1 kohm and
    // unprogrammed ones at 300 ohm, the limits of the specification, on the model at its
    // default parameters, and a fuse that the model opens goes to its R_BLOWN.
    otter_fuse_array_model array (
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .park(park),
        .wl(wl), .col(col), .pcol(pcol), .dout(dout)
    );

    logic fuse [16][16];

    task automatic load_fuses();
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++)
                array.set_fuse(row, column, fuse[row][column] ? 1000.0 : 300.0);
    endtask

    task automatic clear_fuses();
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++) fuse[row][column] = 1'b0;
        load_fuses();
    endtask

    // Charge that opens fuse (k, c) after the given part of a whole pulse at its present current
    function automatic real opening_charge(input int row, input int column, input real part);
        return part * array.header_current(row, column) * PROG_CYCLES * PERIOD * 1.0e-9;
    endfunction

    // PATTERNS
    // The word that q must show after a walk of the fuses as they are, with the rows that the
    // walk leaves out at zero
    function automatic logic [255:0] word_read();
        logic [255:0] word;
        word = '0;
        for (int row = 0; row < WALK_ROWS; row++)
            for (int column = 0; column < 16; column++)
                word[16 * column + row] = fuse[row][column];
        return word;
    endfunction

    task automatic load_pattern(input int kind);
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++)
                case (kind)
                    0: fuse[row][column] = ((row * 7 + column * 3 + row * column) % 5) < 2;
                    1: fuse[row][column] = ((row * 7 + column * 3 + row * column) % 5) >= 2;
                    2: fuse[row][column] = (row == 1 && column == 0) || (row == 0 && column == 1);
                    default: fuse[row][column] = (column % 2 == 1) != (row == column);
                endcase
        load_fuses();
    endtask

    // PROGRAM CHECKS
    `include "rtl/tb_program_checks.svh"

    assign watched = {ren, sae, vsel, pulse, park, done, wl, col, pcol, q};

    function automatic bit one_hot(input logic [15:0] lines);
        return ^lines !== 1'bx && lines != '0 && (lines & (lines - 16'd1)) == '0;
    endfunction

    // The selects and the program outputs must be one-hot or clear, a column needs ren and its
    // row, and the model's program current may flow only in the pulse and only in the fuse of
    // taken. The task is static and tests wl and col once, because it runs in every phase.
    task check_safety();
        bit row_one, column_one;
        row_one    = one_hot(wl);
        column_one = one_hot(col);
        if (wl !== '0 && !row_one) unsafe_state($sformatf("wl = %h", wl));
        if (col !== '0 && !column_one) unsafe_state($sformatf("col = %h", col));
        if (pcol !== '0 && !one_hot(pcol)) unsafe_state($sformatf("pcol = %h", pcol));
        if (col !== '0) begin
            if (ren !== 1'b1) unsafe_state($sformatf("col = %h with ren low", col));
            if (wl === '0) unsafe_state($sformatf("col = %h with no row", col));
            if (vsel !== 1'b0 || pulse !== 1'b0 || pcol !== '0)
                unsafe_state($sformatf("col = %h in a program sequence", col));
        end
        if (park === 1'b1 && (ren !== 1'b1 || col !== '0))
            unsafe_state($sformatf("park with ren = %b, col = %h", ren, col));
        if (pcol !== '0) begin
            if (pcol !== 16'd1 << taken[7:4]) unsafe_state($sformatf("pcol = %h, address %h", pcol, taken));
            if (wl !== 16'd1 << taken[3:0]) unsafe_state($sformatf("pcol = %h with wl = %h", pcol, wl));
            if (ren !== 1'b0 || vsel !== 1'b1) unsafe_state("pcol with ren high or vsel low");
        end
        if (pulse === 1'b1) begin
            if (col !== '0) unsafe_state($sformatf("pulse with col = %h", col));
            if (pcol !== 16'd1 << taken[7:4])
                unsafe_state($sformatf("pulse on pcol = %h, address %h", pcol, taken));
        end
        check_program_states();
        if (sae === 1'b1 && (ren !== 1'b1 || !column_one || !row_one))
            unsafe_state($sformatf("sae with ren = %b, wl = %h, col = %h", ren, wl, col));
        if (array.current != 0.0) begin
            if (pulse !== 1'b1)
                unsafe_state($sformatf("program current %g A with pulse low", array.current));
            if (array.target_row != taken[3:0] || array.target_column != taken[7:4])
                unsafe_state($sformatf("program current in fuse (%0d, %0d), address %h",
                                       array.target_row, array.target_column, taken));
        end
        passed++;
    endtask

    // WALK LENGTH
    // Cycles to the rise of done from the edge that releases the synchronised reset, or from
    // the end of the program sequence, which the walk follows in the same way
    realtime released = 0.0;
    int      walk_cycles = -1;

    always @(posedge done) walk_cycles = $rtoi(($realtime - released) / PERIOD + 0.5);

    // CLOCK GATES
    // Edges of each row's gated clock in the shadow register during a walk, which must be the
    // sixteen of its column cycles for a row that the walk reads and none for any other row
    int gated_edges [16];

    for (genvar row = 0; row < 16; row++) begin : gates
        always @(posedge dut.row_clock[row]) gated_edges[row]++;
    end

    // EXPECTED OUTPUTS
    // Cycle 0 starts at the first rising edge after rst_n is released. A walk that programs
    // address starts its read at PROG_WALK instead of READ_WALK. Row k's row cycle is
    // start + 1 + 17k, and its column cycle c follows c + 1 cycles later. Every output is
    // compared at once, and only a mismatch is taken apart signal by signal.
    task automatic check_outputs(input logic [OUTPUT_BITS-1:0] want, input int cycle, input string phase);
        logic want_ren, want_sae, want_vsel, want_pulse, want_park, want_done;
        logic [15:0]  want_wl, want_col, want_pcol;
        logic [255:0] want_q;
        if (watched === want) begin
            passed++;
            return;
        end
        {want_ren, want_sae, want_vsel, want_pulse, want_park, want_done, want_wl, want_col, want_pcol, want_q} = want;
        check("ren",   256'(ren),   256'(want_ren),   cycle, phase);
        check("sae",   256'(sae),   256'(want_sae),   cycle, phase);
        check("vsel",  256'(vsel),  256'(want_vsel),  cycle, phase);
        check("pulse", 256'(pulse), 256'(want_pulse), cycle, phase);
        check("park",  256'(park),  256'(want_park),  cycle, phase);
        check("done",  256'(done),  256'(want_done),  cycle, phase);
        check("wl",    256'(wl),    256'(want_wl),    cycle, phase);
        check("col",   256'(col),   256'(want_col),   cycle, phase);
        check("pcol",  256'(pcol),  256'(want_pcol),  cycle, phase);
        check("q",     q,           want_q,           cycle, phase);
    endtask

    task automatic check_cycle(input int cycle, input bit high_phase, input logic [255:0] word,
                               input bit programming, input logic [7:0] address);
        logic [15:0] want_wl, want_col, want_pcol;
        int start, step, row, slot;
        bit in_walk, reading, row_on;
        start   = programming ? PROG_WALK : READ_WALK;
        step    = cycle - start - 1;
        in_walk = step >= 0 && step < ROW_CYCLES * WALK_ROWS;
        reading = cycle >= start && cycle <= start + ROW_CYCLES * WALK_ROWS;
        row     = in_walk ? step / ROW_CYCLES : 0;
        slot    = in_walk ? step % ROW_CYCLES : 0;
        row_on  = programming && cycle >= ROW_RISE && cycle < ROW_FALL;

        want_wl   = in_walk ? 16'd1 << row : 16'd0;
        want_col  = (in_walk && slot > 0) ? 16'd1 << (slot - 1) : 16'd0;
        want_pcol = row_on ? 16'd1 << address[7:4] : 16'd0;
        if (row_on) want_wl = 16'd1 << address[3:0];

        check_outputs({reading, !high_phase && want_col != 0,
                       programming && cycle >= VSEL_RISE && cycle < VSEL_FALL,
                       programming && cycle >= PULSE_RISE && cycle < PULSE_FALL,
                       reading && want_col == 0, cycle > start + ROW_CYCLES * WALK_ROWS,
                       want_wl, want_col, want_pcol,
                       cycle > start + ROW_CYCLES * WALK_ROWS ? word : 256'd0},
                      cycle, high_phase ? "high" : "low");
    endtask

    task automatic check_cleared(input int cycle, input string phase);
        check_outputs('0, cycle, phase);
    endtask

    // A walk releases rst_n in the low phase before cycle 0 and checks both phases of every
    // cycle. prog and addr are set a quarter period before the release and held from then on.
    // With stop_cycle in range, rst_n is asserted in that cycle, 2 ns into its low phase or,
    // with stop_high set, 5 ns into its high phase, and everything must be zero 1 ns later.
    // word is what q must show after the walk. With swap set, prog and addr change after the
    // release, which the sequencer must ignore.
    task automatic walk(input logic [255:0] word, input bit programming, input logic [7:0] address,
                        input int stop_cycle, input bit stop_high = 1'b0, input bit swap = 1'b0);
        int start, last_cycle;
        start      = programming ? PROG_WALK : READ_WALK;
        last_cycle = start + ROW_CYCLES * WALK_ROWS + AFTER_DONE;
        walk_cycles = -1;
        for (int row = 0; row < 16; row++) gated_edges[row] = 0;
        @(negedge clk);
        prog  = programming;
        addr  = address;
        taken = address;
        #(PERIOD / 4) rst_n = 1'b1;

        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(posedge clk);
            if (cycle == start - READ_WALK + 1) released = $realtime;
            if (cycle == stop_cycle && stop_high) begin
                #5.0 rst_n = 1'b0;
                #1.0 check_cleared(cycle, "reset");
                return;
            end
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
        check_that($sformatf("walk of %0d cycles from the release, expected %0d", walk_cycles, WALK_CYCLES),
                   walk_cycles == WALK_CYCLES);
        for (int row = 0; row < 16; row++)
            check_that($sformatf("%0d edges of the gated clock of row %0d", gated_edges[row], row),
                       gated_edges[row] == (row < WALK_ROWS ? 16 : 0));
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
    // must have lasted PROG_CYCLES falling edges, the fuse must have opened inside it, no other
    // fuse may have taken program charge, and q must differ from the word before only in
    // q[address], when the walk reads its row.
    task automatic program_fuse(inout logic [255:0] word, input logic [7:0] address, input bit swap = 1'b0);
        int count;
        real previous [16][16];
        logic [255:0] earlier, bit_read;
        int row, column;
        row      = address[3:0];
        column   = address[7:4];
        count    = pulses;
        earlier  = word;
        bit_read = row < WALK_ROWS ? 256'd1 << address : '0;
        for (int k = 0; k < 16; k++)
            for (int c = 0; c < 16; c++) previous[k][c] = array.charge[k][c];
        array.set_opening_charge(row, column, opening_charge(row, column, 0.5));
        fuse[row][column] = 1'b1;
        word = word_read();

        walk(word, 1'b1, address, -1, 1'b0, swap);

        check_that($sformatf("prog held high through the sequence of address %h", address), swap || prog === 1'b1);
        check_that($sformatf("one pulse for address %h", address), pulses == count + 1);
        check_that($sformatf("pulse of address %h: %0d cycles, expected %0d", address, last_pulse_cycles,
                             PROG_CYCLES), last_pulse_cycles == PROG_CYCLES);
        check_that($sformatf("pulse of address %h lasted %0.2f ns", address, pulse_fell - pulse_rose),
                   pulse_fell - pulse_rose > PROG_CYCLES * PERIOD - 0.5 &&
                   pulse_fell - pulse_rose < PROG_CYCLES * PERIOD + 0.5);
        check_that($sformatf("fuse (%0d, %0d) opened at %0.1f ns, pulse from %0.1f to %0.1f ns", row, column,
                             array.t_opened[row][column] * 1.0e9, pulse_rose, pulse_fell),
                   array.t_opened[row][column] * 1.0e9 > pulse_rose &&
                   array.t_opened[row][column] * 1.0e9 < pulse_fell);
        check_that($sformatf("q changed from the word before in %h, expected %h alone", q ^ earlier, bit_read),
                   (q ^ earlier) === bit_read);
        for (int k = 0; k < 16; k++)
            for (int c = 0; c < 16; c++)
                if (k == row && c == column) continue;
                else if (array.charge[k][c] == previous[k][c]) passed++;
                else check_that($sformatf("program charge %g C on fuse (%0d, %0d) for address %h",
                                          array.charge[k][c] - previous[k][c], k, c, address), 1'b0);
    endtask

    // SEQUENCE
    logic [255:0] word;
    int           addresses = 0;        // programmed and read back
    bit           sweep = 1'b1;

    initial if ($test$plusargs("resets_only")) sweep = 1'b0;

    initial begin
        #2.0 rst_n = 1'b0;
        #1.0 watch_unknown = 1'b1;
        note_unknown();
        clear_fuses();
        hold_reset(3);

        // reads as built, with prog low and addr ignored
        for (int kind = 0; kind < 4; kind++) begin
            load_pattern(kind);
            walk(word_read(), 1'b0, 8'(kind * 37), -1);
            hold_reset(2);
        end

        // fuses (1, 0) and (0, 1) alone read as q[1] and q[16]
        load_pattern(2);
        walk(word_read(), 1'b0, 8'h00, -1);
        check_that("fuses (1, 0) and (0, 1) read as q[1] and q[16]", q === (256'd1 << 1 | 256'd1 << 16));
        hold_reset(2);

        // resets in a column cycle of row 1, in the high phase of its row cycle and in the
        // launch cycle, then a reset after done, which clears the shadow register
        load_pattern(0);
        walk(word_read(), 1'b0, 8'h00, READ_WALK + 1 + ROW_CYCLES + 5);
        hold_reset(2);
        walk(word_read(), 1'b0, 8'h00, READ_WALK + 1 + ROW_CYCLES, 1'b1);
        hold_reset(2);
        walk(word_read(), 1'b0, 8'h00, READ_WALK, 1'b1);
        hold_reset(1);
        load_pattern(1);
        walk(word_read(), 1'b0, 8'h00, -1);
        #(PERIOD / 4) rst_n = 1'b0;
        #1.0 check_cleared(-1, "reset after done");
        hold_reset(1);

        // resets while vwl settles and in the pulse, which must leave fuse (4, 6) intact, since
        // it opens only after 90% of a whole pulse
        array.set_opening_charge(4, 6, opening_charge(4, 6, 0.9));
        walk(word_read(), 1'b1, 8'h64, VSEL_RISE + 3);
        hold_reset(CUT_RESET);
        walk(word_read(), 1'b1, 8'h64, PULSE_RISE + CUT_PULSE);
        check_that($sformatf("pulse ended by the reset after %0d cycles", last_pulse_cycles),
                   last_pulse_cycles == CUT_PULSE + 1);
        hold_reset(CUT_RESET);
        check_that("fuse (4, 6) intact after its cut pulse", array.t_opened[4][6] < 0.0);
        walk(word_read(), 1'b0, 8'h64, -1);
        hold_reset(2);

        // resets after the pulse, with the row still on and while vwl returns; the first
        // pulse adds to the charge of the cut one and opens fuse (4, 6)
        walk(word_read(), 1'b1, 8'h64, PULSE_FALL);
        hold_reset(CUT_RESET);
        check_that("fuse (4, 6) opened by its second pulse", array.t_opened[4][6] > 0.0);
        fuse[4][6] = 1'b1;
        walk(word_read(), 1'b1, 8'h64, VSEL_FALL + 3);
        hold_reset(CUT_RESET);
        walk(word_read(), 1'b0, 8'h64, -1);
        hold_reset(2);

        // 0x01 and then 0x10 from a blank array, each followed by its walk, must change q[1] and
        // q[16] only
        clear_fuses();
        word = '0;
        program_fuse(word, 8'h01);
        check_that("0x01 programs q[1] alone", q === (WALK_ROWS > 1 ? 256'd1 << 1 : '0));
        hold_reset(2);
        program_fuse(word, 8'h10);
        check_that("0x01 and 0x10 program q[1] and q[16] alone",
                   q === (256'd1 << 16 | (WALK_ROWS > 1 ? 256'd1 << 1 : '0)));
        hold_reset(2);
        addresses = 2;

        // EVERY ADDRESS
        // The other 254 fuses are programmed once each, 0xA5 with a change of prog and addr after
        // the release, and a last read must find every fuse of the walk's rows programmed. The
        // reset test leaves this out. So does a bench that has failed by here, to keep the run of
        // a faulty build short, and its failure count is then what it met up to here.
        if (sweep && failed == 0 && unknown_outputs == 0) begin
            for (int address = 0; address < 256; address++)
                if (address != 8'h01 && address != 8'h10) begin
                    program_fuse(word, 8'(address), address == 8'hA5);
                    hold_reset(2);
                    addresses++;
                end
            walk(word_read(), 1'b0, 8'h3C, -1);
            check_that("every fuse of the walk's rows reads programmed",
                       word_read() === word && (WALK_ROWS < 16 || q === '1));
            hold_reset(2);
        end

        note_unknown();
        failed += unknown_outputs;
        $display("walk_rows = %0d", WALK_ROWS);
        $display("prog_cycles = %0d", PROG_CYCLES);
        $display("addresses = %0d", addresses);
        $display("unsafe_states = %0d", unsafe);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0) $fatal(1, "array sequencer bench failed");
        $finish;
    end

endmodule
