// Real-number model of the sense core, fuse column and program header, for the sequencer's benches.
`timescale 1ns/1ps

module otter_fuse_model #(
    // Round design values, which the logic bench uses; make model sets every one from block
    // runs of the extracted core at its corner.
    parameter real VDD       = 1.2,       // supply, V
    parameter real VG        = 0.7,       // mirror gate at the trip, V
    parameter real VBL       = 0.04,      // bitline at the trip, V
    parameter real RCL       = 1.0e3,     // clamp's output resistance, bitline per column current, ohm
    parameter real RSEL      = 50.0,      // row select on-resistance, ohm
    parameter real RB        = 1.0e3,     // bleed, ohm
    parameter real IJ        = 0.0,       // well current of the body-tied PMOS, A
    parameter real IREF      = VBL / (550.0 + RSEL) + VBL / RB + IJ,  // reference leg, A
    parameter real RX        = 20.0e3,    // resistance at X, ohm
    parameter real CX        = 100.0e-15, // capacitance at X, F
    parameter real T0_HIGH   = 2.0e-9,    // StrongARM decision time at dV = VDD, X above VG, s
    parameter real TAU_HIGH  = 0.1e-9,    // StrongARM regeneration time constant, X above VG, s
    parameter real T0_LOW    = 0.2e-9,    // the same two with X below VG
    parameter real TAU_LOW   = 0.3e-9,
    parameter real TSR_SET   = 1.0e-9,    // SR latch, StrongARM output to dout rising, s
    parameter real TSR_RESET = 1.4e-9,    // SR latch, StrongARM output to dout falling, s
    parameter real IPROG     = 12.0e-3,   // header's program current, A
    parameter real VPROG     = 3.3,       // program supply, V
    parameter real VHEAD     = 0.3,       // least drop across the header, V
    parameter real RBIT      = 6.0,       // bit device on-resistance at vwl = vprog, ohm
    parameter real R_BLOWN   = 3.0e3      // fuse once opened by its pulse, ohm
) (
    input  logic        ren,
    input  logic        sae,
    input  logic        vsel,
    input  logic        pulse,
    input  logic [15:0] wl,
    output logic        dout
);

    // FUSES
    // Set by the bench through set_fuse; an open fuse is a large value. A fuse set by the
    // bench starts with no program charge.
    real rfuse    [0:15];
    real qopen    [0:15];               // opening charge, C
    real charge   [0:15];               // program charge delivered so far, C
    real t_opened [0:15];               // when the pulse opened the fuse, s; negative while intact

    int          target   = -1;         // row that carries the program current, or -1
    real         current  = 0.0;        // program current, A
    real         t_on     = 0.0;        // start of the present program interval, s
    int unsigned interval = 0;          // numbers each interval, so an ended one cannot open its fuse

    // The default opening charge takes over a minute of pulses, so a fuse opens only where
    // the bench sets its own.
    initial for (int row = 0; row < 16; row++) begin
        rfuse[row]    = 1.0e9;
        qopen[row]    = 1.0;
        charge[row]   = 0.0;
        t_opened[row] = -1.0;
    end

    task automatic set_fuse(input int row, input real ohms);
        if (row == target) end_interval();
        rfuse[row]    = ohms;
        charge[row]   = 0.0;
        t_opened[row] = -1.0;
        update_load();
        update_program();
    endtask

    task automatic set_opening_charge(input int row, input real coulombs);
        qopen[row] = coulombs;
    endtask

    // SENSE CORE
    // G is the bleed and every selected row's fuse in series with its row select
    `include "model/sense_laws.svh"

    function automatic real column_current();
        real conductance;
        conductance = 1.0 / RB;
        for (int row = 0; row < 16; row++)
            if (wl[row]) conductance += 1.0 / (rfuse[row] + RSEL);
        return clamp_current(conductance);
    endfunction

    always @(ren or wl) update_load();

    // ren low clears the latch at once
    always @(posedge sae) if (ren) begin
        real dv, delay;
        dv    = x_now();
        delay = decision_delay(dv);
        decision++;
        fork
            deliver(dv > 0.0, delay, decision);
        join_none
    end

    always @(negedge ren) begin
        decision++;
        dout = 1'b0;
    end

    // PROGRAM HEADER
    // With pulse and vsel high, ren low and one row selected, that row's fuse carries the
    // header current, IPROG unless the supply cannot drive that through the fuse and the bit
    // device. The charge adds up over every such interval, and the fuse opens to R_BLOWN once
    // it reaches the opening charge. Every other state carries no program current.
    function automatic int selected_row();
        int row;
        row = -1;
        if (pulse !== 1'b1 || vsel !== 1'b1 || ren !== 1'b0 || $isunknown(wl) || $countones(wl) != 1)
            return -1;
        for (int k = 0; k < 16; k++)
            if (wl[k]) row = k;
        return row;
    endfunction

    function automatic real header_current(input int row);
        real limit;
        limit = (VPROG - VHEAD) / (rfuse[row] + RBIT);
        return limit < IPROG ? limit : IPROG;
    endfunction

    task automatic end_interval();
        if (target >= 0) charge[target] += current * (now() - t_on);
        interval++;
        target  = -1;
        current = 0.0;
    endtask

    task automatic open_fuse(input int row, input real delay, input int unsigned number);
        #(delay * 1.0e9);
        if (number != interval) return;
        charge[row]  += current * (now() - t_on);
        t_on          = now();
        t_opened[row] = now();
        rfuse[row]    = R_BLOWN;
        current       = header_current(row);
        update_load();
    endtask

    task automatic update_program();
        int row;
        real remaining;
        row = selected_row();
        if (row == target) return;
        end_interval();
        if (row < 0) return;
        target  = row;
        current = header_current(row);
        t_on    = now();
        if (t_opened[row] < 0.0) begin
            remaining = qopen[row] - charge[row];
            if (remaining < 0.0) remaining = 0.0;
            fork
                open_fuse(row, remaining / current, interval);
            join_none
        end
    endtask

    always @(pulse or vsel or ren or wl) update_program();

endmodule
