// Self-checking testbench of the array's sequencer around a behavioural array of 16 by 16 fuses.
`timescale 1ns/1ps

module tb_otter_fuse_array_seq #(
    parameter int WALK_ROWS = 16
);

    localparam real PERIOD      = 20.0;
    localparam real SENSE_DELAY = 3.0;  // sae rise to dout, as the sense latch
    localparam int  PROG_CYCLES = 250;
    localparam int  VWL_CYCLES  = 8;
    localparam int  ROW_TO_PULSE = 4;

    // WALK
    // Cycles from the first rising edge after the release of rst_n. The synchronised reset is
    // released by edge 1, and the walk takes WALK_CYCLES from there to done.
    localparam int ROW_CYCLES  = 17;
    localparam int WALK_CYCLES = 2 + ROW_CYCLES * WALK_ROWS;
    localparam int READ_WALK   = 2;     // ren rises
    localparam int AFTER_DONE  = 3;     // cycles checked after done

    // PROGRAM STEPS
    localparam int VSEL_RISE  = 2;
    localparam int ROW_RISE   = VSEL_RISE + VWL_CYCLES;
    localparam int PULSE_RISE = ROW_RISE + ROW_TO_PULSE;
    localparam int PULSE_FALL = PULSE_RISE + PROG_CYCLES;
    localparam int ROW_FALL   = PULSE_FALL + 1;
    localparam int VSEL_FALL  = ROW_FALL + 1;
    localparam int PROG_WALK  = VSEL_FALL + VWL_CYCLES;      // ren rises

    // A reset that cuts a program sequence drops vsel at once, and the next walk raises wl0
    // three cycles after the release, so rst_n is held low long enough for vwl to settle.
    localparam int CUT_RESET = VWL_CYCLES - 3;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         prog = 1'b0;
    logic [7:0]   addr = 8'd0;
    logic         dout = 1'b0;
    logic         ren, sae, vsel, pulse, park, done;
    logic [15:0]  wl, col, pcol;
    logic [255:0] q;

    otter_fuse_array_seq #(.ROW_TO_PULSE(ROW_TO_PULSE), .WALK_ROWS(WALK_ROWS)) dut (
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
    // fuse[k][c] is the fuse of row k and column c. The sense latch is cleared while ren is
    // low and takes the selected fuse SENSE_DELAY after sae rises; a strobe with other than
    // one row and one column selected gives x. A fuse opens once its pulses have lasted
    // opening[k][c] falling edges.
    logic fuse    [16][16];
    int   charge  [16][16];
    int   opening [16][16];

    function automatic int one_hot(input logic [15:0] lines);
        if ($isunknown(lines) || $countones(lines) != 1) return -1;
        for (int i = 0; i < 16; i++)
            if (lines[i]) return i;
        return -1;
    endfunction

    always @(posedge sae) begin
        logic value;
        int row, column;
        row    = one_hot(wl);
        column = one_hot(col);
        value  = (ren === 1'b1 && row >= 0 && column >= 0) ? fuse[row][column] : 1'bx;
        #(SENSE_DELAY);
        if (ren === 1'b1) dout = value;
    end

    always @(ren)
        if (ren !== 1'b1) dout = 1'b0;

    always @(negedge clk) begin
        int row, column;
        row    = one_hot(wl);
        column = one_hot(pcol);
        if (pulse === 1'b1 && vsel === 1'b1 && row >= 0 && column >= 0) begin
            charge[row][column]++;
            if (charge[row][column] >= opening[row][column]) fuse[row][column] = 1'b1;
        end
    end

    task automatic clear_fuses();
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++) begin
                fuse[row][column]    = 1'b0;
                charge[row][column]  = 0;
                opening[row][column] = PROG_CYCLES / 2;
            end
    endtask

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
    endtask

    // SCORE
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    logic         watch_unknown = 1'b0;
    logic [308:0] unknown_seen = '0;

    function automatic logic [308:0] outputs();
        return {ren, sae, vsel, pulse, park, done, wl, col, pcol, q};
    endfunction

    task automatic check(input string name, input logic [255:0] got, input logic [255:0] want,
                         input int cycle, input string phase);
        if (got === want) passed++;
        else begin
            failed++;
            $display("FAIL %0t ps cycle %0d %s: %s = %h, expected %h", $time, cycle, phase, name, got, want);
        end
    endtask

    task automatic check_that(input string name, input bit good);
        if (good) passed++;
        else begin
            failed++;
            $display("FAIL %0t ps: %s", $time, name);
        end
    endtask

    task automatic note_unknown();
        logic [308:0] now;
        now = outputs();
        for (int i = 0; i < 309; i++)
            if ((now[i] === 1'bx || now[i] === 1'bz) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                $display("FAIL %0t ps: output bit %0d of {ren, sae, vsel, pulse, park, done, wl, col, pcol, q} is unknown",
                         $time, i);
            end
    endtask

    always @(ren, sae, vsel, pulse, park, done, wl, col, pcol, q)
        if (watch_unknown) note_unknown();

    // FORBIDDEN STATES
    // Sampled in both phases of every cycle, and at every switch of vsel. taken is the address
    // of the sequence under way, as the sequencer sampled it at the release.
    logic [7:0]  taken = 8'd0;
    realtime     vsel_switched = -1.0e6;
    realtime     wl_cleared = -1.0e6;   // wl was last non-zero up to here
    logic [15:0] wl_before = '0;
    int          unsafe = 0;

    task automatic unsafe_state(input string what);
        unsafe++;
        failed++;
        $display("FAIL %0t ps: %s", $time, what);
    endtask

    task automatic check_safety();
        if (one_hot(wl) < 0 && wl !== '0) unsafe_state($sformatf("wl = %h", wl));
        if (one_hot(col) < 0 && col !== '0) unsafe_state($sformatf("col = %h", col));
        if (one_hot(pcol) < 0 && pcol !== '0) unsafe_state($sformatf("pcol = %h", pcol));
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
            if (ren !== 1'b0) unsafe_state("pulse with ren high");
            if (col !== '0) unsafe_state($sformatf("pulse with col = %h", col));
            if (wl !== 16'd1 << taken[3:0] || pcol !== 16'd1 << taken[7:4])
                unsafe_state($sformatf("pulse on wl = %h, pcol = %h, address %h", wl, pcol, taken));
            if (vsel !== 1'b1) unsafe_state("pulse with vsel low");
            else if ($realtime - vsel_switched < VWL_CYCLES * PERIOD)
                unsafe_state($sformatf("pulse %0.1f ns after vsel rose", $realtime - vsel_switched));
        end
        if (sae === 1'b1 && (ren !== 1'b1 || one_hot(col) < 0 || one_hot(wl) < 0))
            unsafe_state($sformatf("sae with ren = %b, wl = %h, col = %h", ren, wl, col));
        if (wl !== '0 && $realtime - vsel_switched < VWL_CYCLES * PERIOD)
            unsafe_state($sformatf("wl = %h %0.1f ns after vsel switched", wl, $realtime - vsel_switched));
        passed++;
    endtask

    always @(clk) begin
        #(PERIOD / 4);
        if (watch_unknown) check_safety();
    end

    always @(wl) begin
        if (wl_before !== '0) wl_cleared = $realtime;
        wl_before = wl;
    end

    // A reset drops vsel and wl in the same step, and is timed from but not checked here.
    logic vsel_before = 1'b0;

    always @(vsel) begin
        logic switched;
        switched    = !$isunknown({vsel, vsel_before}) && vsel !== vsel_before;
        vsel_before = vsel;
        if (switched) begin
            vsel_switched = $realtime;
            if (watch_unknown && rst_n) begin
                #0.1;
                if (wl !== '0 || wl_cleared > vsel_switched - PERIOD / 2)
                    unsafe_state($sformatf("vsel switched with wl = %h, last non-zero at %0.1f ns",
                                           wl, wl_cleared));
            end
        end
    end

    // PULSE LENGTH
    // Falling clock edges while pulse is high, counted for each pulse
    int      pulses = 0;
    int      pulse_cycles = 0;
    int      last_pulse_cycles = 0;
    realtime pulse_rose = 0.0;
    realtime pulse_fell = 0.0;

    always @(posedge pulse) begin
        pulse_cycles = 0;
        pulse_rose = $realtime;
    end

    always @(negedge clk) if (pulse === 1'b1) pulse_cycles++;

    always @(negedge pulse) begin
        pulses++;
        last_pulse_cycles = pulse_cycles;
        pulse_fell = $realtime;
    end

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
    // start + 1 + 17k, and its column cycle c follows c + 1 cycles later.
    task automatic check_cycle(input int cycle, input bit high_phase, input logic [255:0] word,
                               input bit programming, input logic [7:0] address);
        logic [15:0] want_wl, want_col, want_pcol;
        logic [255:0] want_q;
        int start, step, row, slot;
        bit in_walk, row_on;
        string phase;
        phase   = high_phase ? "high" : "low";
        start   = programming ? PROG_WALK : READ_WALK;
        step    = cycle - start - 1;
        in_walk = step >= 0 && step < ROW_CYCLES * WALK_ROWS;
        row     = in_walk ? step / ROW_CYCLES : 0;
        slot    = in_walk ? step % ROW_CYCLES : 0;
        row_on  = programming && cycle >= ROW_RISE && cycle < ROW_FALL;

        want_wl   = in_walk ? 16'd1 << row : 16'd0;
        want_col  = (in_walk && slot > 0) ? 16'd1 << (slot - 1) : 16'd0;
        want_pcol = row_on ? 16'd1 << address[7:4] : 16'd0;
        if (row_on) want_wl = 16'd1 << address[3:0];
        want_q    = (cycle > start + ROW_CYCLES * WALK_ROWS) ? word : '0;

        check("ren",   256'(ren),   256'(cycle >= start && cycle <= start + ROW_CYCLES * WALK_ROWS), cycle, phase);
        check("sae",   256'(sae),   256'(!high_phase && want_col != 0), cycle, phase);
        check("vsel",  256'(vsel),  256'(programming && cycle >= VSEL_RISE && cycle < VSEL_FALL), cycle, phase);
        check("pulse", 256'(pulse), 256'(programming && cycle >= PULSE_RISE && cycle < PULSE_FALL), cycle, phase);
        check("done",  256'(done),  256'(cycle > start + ROW_CYCLES * WALK_ROWS), cycle, phase);
        check("wl",    256'(wl),    256'(want_wl), cycle, phase);
        check("col",   256'(col),   256'(want_col), cycle, phase);
        check("park",  256'(park),  256'(cycle >= start && cycle <= start + ROW_CYCLES * WALK_ROWS && want_col == 0),
              cycle, phase);
        check("pcol",  256'(pcol),  256'(want_pcol), cycle, phase);
        check("q",     q,           want_q, cycle, phase);
    endtask

    task automatic check_cleared(input int cycle, input string phase);
        check("ren",   256'(ren),   '0, cycle, phase);
        check("sae",   256'(sae),   '0, cycle, phase);
        check("vsel",  256'(vsel),  '0, cycle, phase);
        check("pulse", 256'(pulse), '0, cycle, phase);
        check("done",  256'(done),  '0, cycle, phase);
        check("wl",    256'(wl),    '0, cycle, phase);
        check("col",   256'(col),   '0, cycle, phase);
        check("park",  256'(park),  '0, cycle, phase);
        check("pcol",  256'(pcol),  '0, cycle, phase);
        check("q",     q,           '0, cycle, phase);
    endtask

    // A walk releases rst_n in the low phase before cycle 0 and checks both phases of every
    // cycle. With stop_cycle in range, rst_n is asserted in that cycle, 2 ns into its low
    // phase or, with stop_high set, 5 ns into its high phase, and everything must be zero
    // 1 ns later. word is what q must show after the walk. With swap set, prog and addr
    // change after the release, which the sequencer must ignore.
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
    // The addressed fuse opens half-way through its pulse. After the walk the pulse must have
    // lasted PROG_CYCLES falling edges, no other fuse may have seen a pulse, and q must show
    // the programmed fuse at q[address] when the walk reads its row, with every other bit as
    // it was.
    task automatic program_fuse(input logic [7:0] address, input bit swap = 1'b0);
        int count;
        int previous [16][16];
        int row, column;
        row    = address[3:0];
        column = address[7:4];
        count  = pulses;
        for (int k = 0; k < 16; k++)
            for (int c = 0; c < 16; c++) previous[k][c] = charge[k][c];
        fuse[row][column] = 1'b0;
        opening[row][column] = PROG_CYCLES / 2;

        walk(word_read() | (row < WALK_ROWS ? 256'd1 << address : '0), 1'b1, address, -1, 1'b0, swap);

        check_that($sformatf("one pulse for address %h", address), pulses == count + 1);
        check_that($sformatf("pulse of address %h: %0d cycles, expected %0d", address, last_pulse_cycles,
                             PROG_CYCLES), last_pulse_cycles == PROG_CYCLES);
        check_that($sformatf("pulse of address %h lasted %0.2f ns", address, pulse_fell - pulse_rose),
                   pulse_fell - pulse_rose > PROG_CYCLES * PERIOD - 0.5 &&
                   pulse_fell - pulse_rose < PROG_CYCLES * PERIOD + 0.5);
        check_that($sformatf("fuse (%0d, %0d) opened", row, column), fuse[row][column] === 1'b1);
        if (row < WALK_ROWS)
            check_that($sformatf("q[%h] reads the programmed fuse", address), q[address] === 1'b1);
        for (int k = 0; k < 16; k++)
            for (int c = 0; c < 16; c++)
                if (k != row || c != column)
                    check_that($sformatf("no program charge on fuse (%0d, %0d)", k, c),
                               charge[k][c] == previous[k][c]);
    endtask

    // SEQUENCE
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

        // one fuse programmed at a time from a blank array, each followed by its walk; 0x01 and
        // 0x10 must change q[1] and q[16] only, and the third ignores a change of prog and addr
        // after the release
        clear_fuses();
        program_fuse(8'h01);
        check_that("0x01 programs q[1] alone", q === (WALK_ROWS > 1 ? 256'd1 << 1 : '0));
        hold_reset(2);
        program_fuse(8'h10);
        check_that("0x01 and 0x10 program q[1] and q[16] alone", q === (256'd1 << 16 | (WALK_ROWS > 1 ? 256'd1 << 1 : '0)));
        hold_reset(2);
        program_fuse(8'hA5, 1'b1);
        hold_reset(2);
        program_fuse(8'hFF);
        hold_reset(2);
        walk(word_read(), 1'b0, 8'h3C, -1);
        hold_reset(2);

        // resets while vwl settles and in the pulse, which must leave fuse (4, 6) intact, since
        // it opens only after 90% of a whole pulse
        opening[4][6] = PROG_CYCLES * 9 / 10;
        walk(word_read(), 1'b1, 8'h64, VSEL_RISE + 3);
        hold_reset(CUT_RESET);
        walk(word_read(), 1'b1, 8'h64, PULSE_RISE + 100);
        check_that($sformatf("pulse ended by the reset after %0d cycles", last_pulse_cycles),
                   last_pulse_cycles == 101);
        hold_reset(CUT_RESET);
        check_that("fuse (4, 6) intact after its cut pulse", fuse[4][6] === 1'b0);
        walk(word_read(), 1'b0, 8'h64, -1);
        hold_reset(2);

        // resets after the pulse, with the row still on and while vwl returns; the first
        // pulse adds to the charge of the cut one and opens fuse (4, 6)
        walk(word_read(), 1'b1, 8'h64, PULSE_FALL);
        hold_reset(CUT_RESET);
        check_that("fuse (4, 6) opened by its second pulse", fuse[4][6] === 1'b1);
        walk(word_read(), 1'b1, 8'h64, VSEL_FALL + 3);
        hold_reset(CUT_RESET);
        walk(word_read(), 1'b0, 8'h64, -1);
        hold_reset(2);

        note_unknown();
        failed += unknown_outputs;
        $display("walk_rows = %0d", WALK_ROWS);
        $display("unsafe_states = %0d", unsafe);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0) $fatal(1, "array sequencer bench failed");
        $finish;
    end

endmodule
