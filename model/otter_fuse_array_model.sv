// Real-number model of the 16 by 16 array's read and program paths, for the array sequencer's benches.
`timescale 1ns/1ps

module otter_fuse_array_model #(
    // Round design values, which the logic bench uses; make array-model sets every one from block
    // runs of the array's cells at its corner.
    parameter real VDD       = 1.2,       // supply, V
    parameter real VG        = 0.7,       // mirror gate at the trip, V
    parameter real VBL       = 0.04,      // bitline at the trip, V
    parameter real RCL       = 1.0e3,     // clamp's output resistance, bitline per column current, ohm
    parameter real RSEL      = 30.0,      // column select on-resistance, ohm
    parameter real RROW      = 50.0,      // bit device on-resistance with its gate at VDD, ohm
    parameter real RB        = 1.0e3,     // bleed, ohm
    parameter real RPARK     = 600.0,     // park's dummy load with its select, ohm
    parameter real IJ        = 0.0,       // well current of the body-tied PMOS, A
    parameter real IREF      = VBL / (550.0 + RSEL + RROW) + VBL / RB + IJ,  // reference leg, A
    parameter real RX        = 20.0e3,    // resistance at X, ohm
    parameter real CX        = 100.0e-15, // capacitance at X, F
    parameter real T0_HIGH   = 2.0e-9,    // StrongARM decision time at dV = VDD, X above VG, s
    parameter real TAU_HIGH  = 0.1e-9,    // StrongARM regeneration time constant, X above VG, s
    parameter real T0_LOW    = 0.2e-9,    // the same two with X below VG
    parameter real TAU_LOW   = 0.3e-9,
    parameter real TSR_SET   = 1.0e-9,    // SR latch, StrongARM output to dout rising, s
    parameter real TSR_RESET = 1.4e-9,    // SR latch, StrongARM output to dout falling, s
    parameter real TSEL      = 1.5e-9,    // col rising to its select's gate at half VDD, s
    parameter real TROW      = 6.0e-9,    // wl rising to its row's gate at 95% of VDD in a read, s
    parameter real TROW_PROG = 50.0e-9,   // wl rising to its row's gate at 95% of vprog in program, s
    parameter real TROW_FALL = 1.0e-9,    // wl falling to its row's gate below 0.3 V, s
    parameter real IPROG     = 12.0e-3,   // header's program current into the addressed column, A
    parameter real VPROG     = 3.3,       // program supply, V
    parameter real VHEAD     = 0.3,       // least drop across the header's output, V
    parameter real RBIT      = 6.0,       // bit device on-resistance at vwl = vprog, ohm
    parameter real R_BLOWN   = 3.0e3      // fuse once opened by its pulse, ohm
) (
    input  logic        ren, sae, vsel, pulse, park,
    input  logic [15:0] wl, col, pcol,
    output logic        dout
);

    // FUSES
    // rfuse[k][c] is the fuse of row k and column c, read into q[16c + k]. The bench sets each
    // through set_fuse, which clears its program charge; an open fuse is a large value.
    real rfuse    [16][16];
    real qopen    [16][16];             // opening charge, C
    real charge   [16][16];             // program charge delivered so far, C
    real t_opened [16][16];             // when the pulse opened the fuse, s; negative while intact

    int          target_row    = -1;    // fuse under program, or -1
    int          target_column = -1;
    real         current       = 0.0;   // its program current, A
    real         t_on          = 0.0;   // start of the present program interval, s
    int unsigned interval      = 0;     // numbers each interval, so an ended one cannot open its fuse

    // The default opening charge takes over a minute of pulses, so a fuse opens only where
    // the bench sets its own.
    initial for (int row = 0; row < 16; row++)
        for (int column = 0; column < 16; column++) begin
            rfuse[row][column]    = 1.0e9;
            qopen[row][column]    = 1.0;
            charge[row][column]   = 0.0;
            t_opened[row][column] = -1.0;
        end

    task automatic set_fuse(input int row, input int column, input real ohms);
        if (row == target_row && column == target_column) end_interval();
        rfuse[row][column]    = ohms;
        charge[row][column]   = 0.0;
        t_opened[row][column] = -1.0;
        update_load();
        update_program();
    endtask

    task automatic set_opening_charge(input int row, input int column, input real coulombs);
        qopen[row][column] = coulombs;
    endtask

    // ROW GATES
    // A row's bit devices conduct once its gate is up, TROW after wl in a read and TROW_PROG
    // with vwl at vprog, and stop TROW_FALL after wl falls. Each edge is numbered, so a gate
    // edge whose wl has moved again is dropped. Every row and select has a process of its
    // own, because Icarus gives a forked call its arguments only when it starts.
    logic [15:0] row_up = '0;
    int unsigned row_edge [16];

    initial for (int row = 0; row < 16; row++) row_edge[row] = 0;

    task automatic move_row(input int row, input logic level, input real delay, input int unsigned number);
        #(delay * 1.0e9);
        if (number != row_edge[row]) return;
        row_up[row] = level;
        update_load();
        update_program();
    endtask

    for (genvar row = 0; row < 16; row++) begin : rows
        always @(wl[row]) begin
            row_edge[row]++;
            fork
                move_row(row, wl[row] === 1'b1,
                         wl[row] !== 1'b1 ? TROW_FALL : vsel === 1'b1 ? TROW_PROG : TROW, row_edge[row]);
            join_none
        end
    end

    // COLUMN SELECTS AND PARK
    // A select conducts TSEL after its col rises with ren high and stops as either falls, so
    // the selects break before they make. park is a seventeenth select onto its dummy load.
    logic [16:0] select_on = '0;        // bit 16 is park
    int unsigned select_edge [17];

    initial for (int column = 0; column < 17; column++) select_edge[column] = 0;

    task automatic open_select(input int column, input int unsigned number);
        #(TSEL * 1.0e9);
        if (number != select_edge[column]) return;
        select_on[column] = 1'b1;
        update_load();
    endtask

    for (genvar column = 0; column < 17; column++) begin : selects
        logic enabled;

        if (column < 16) begin : column_line
            assign enabled = col[column] === 1'b1 && ren === 1'b1;
        end else begin : park_line
            assign enabled = park === 1'b1 && ren === 1'b1;
        end

        always @(enabled) begin
            select_edge[column]++;
            select_on[column] = 1'b0;
            if (enabled)
                fork
                    open_select(column, select_edge[column]);
                join_none
            update_load();
            update_program();
        end
    end

    // SENSE CORE
    // G is the bleed, park's load and every conducting select in series with its fuse line, on
    // which each conducting row puts its fuse and bit device.
    `include "model/sense_laws.svh"

    function automatic real column_current();
        real conductance, line;
        conductance = 1.0 / RB;
        if (select_on[16]) conductance += 1.0 / RPARK;
        for (int column = 0; column < 16; column++)
            if (select_on[column]) begin
                line = 0.0;
                for (int row = 0; row < 16; row++)
                    if (row_up[row]) line += 1.0 / (rfuse[row][column] + RROW);
                if (line > 0.0) conductance += 1.0 / (RSEL + 1.0 / line);
            end
        return clamp_current(conductance);
    endfunction

    always @(ren) update_load();

    // A strobe with other than one row and one column selected, park counted as a select,
    // reads x. ren low clears the latch at once.
    function automatic logic one_read();
        if ($isunknown(wl) || $isunknown(col) || park !== 1'b0) return 1'b0;
        return $countones(wl) == 1 && $countones(col) == 1;
    endfunction

    always @(posedge sae) if (ren === 1'b1) begin
        real dv, delay;
        logic bit_read;
        dv = x_now();
        delay = decision_delay(dv);
        bit_read = one_read() ? dv > 0.0 : 1'bx;
        decision++;
        fork
            deliver(bit_read, delay, decision);
        join_none
    end

    always @(ren) if (ren !== 1'b1) begin
        decision++;
        dout = 1'b0;
    end

    // PROGRAM HEADER
    // With pulse and vsel high, ren low, no column selected, exactly one row and one column
    // output on, and that row's gate up at vprog, the addressed fuse carries the header
    // current, IPROG unless the supply cannot drive that through the fuse and the bit device.
    // The charge adds up over every such interval, and the fuse opens to R_BLOWN once it
    // reaches the opening charge. Every other state carries no program current.
    function automatic int one_hot(input logic [15:0] lines);
        int found;
        if ($isunknown(lines) || $countones(lines) != 1) return -1;
        found = -1;
        for (int k = 0; k < 16; k++)
            if (lines[k]) found = k;
        return found;
    endfunction

    function automatic bit programmed();
        int row;
        row = one_hot(wl);
        if (pulse !== 1'b1 || vsel !== 1'b1 || ren !== 1'b0 || col !== '0) return 1'b0;
        return row >= 0 && one_hot(pcol) >= 0 && row_up[row];
    endfunction

    function automatic real header_current(input int row, input int column);
        real limit;
        limit = (VPROG - VHEAD) / (rfuse[row][column] + RBIT);
        return limit < IPROG ? limit : IPROG;
    endfunction

    task automatic end_interval();
        if (target_row >= 0) charge[target_row][target_column] += current * (now() - t_on);
        interval++;
        target_row    = -1;
        target_column = -1;
        current       = 0.0;
    endtask

    real open_delay = 0.0;              // from the start of an interval to its fuse's opening, s

    task automatic open_fuse(input int row, input int column, input real delay, input int unsigned number);
        #(delay * 1.0e9);
        if (number != interval) return;
        charge[row][column]  += current * (now() - t_on);
        t_on                  = now();
        t_opened[row][column] = now();
        rfuse[row][column]    = R_BLOWN;
        current               = header_current(row, column);
        update_load();
    endtask

    task automatic update_program();
        int row, column;
        real remaining;
        if (pulse !== 1'b1 && target_row < 0) return;
        row    = programmed() ? one_hot(wl) : -1;
        column = programmed() ? one_hot(pcol) : -1;
        if (row == target_row && column == target_column) return;
        end_interval();
        if (row < 0) return;
        target_row    = row;
        target_column = column;
        current       = header_current(row, column);
        t_on          = now();
        if (t_opened[row][column] < 0.0) begin
            remaining = qopen[row][column] - charge[row][column];
            open_delay = remaining > 0.0 ? remaining / current : 0.0;
            fork
                open_fuse(target_row, target_column, open_delay, interval);
            join_none
        end
    endtask

    always @(pulse or vsel or ren or wl or pcol) update_program();

endmodule
