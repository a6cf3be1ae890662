// The array's sequencer around its real-number model for a whole walk, or the model alone on a list of edges.
`timescale 1ns/1ps

module tb_array_walk #(
    parameter real VDD       = 1.2,
    parameter real VG        = 0.7,
    parameter real VBL       = 0.04,
    parameter real RCL       = 1.0e3,
    parameter real RSEL      = 30.0,
    parameter real RROW      = 50.0,
    parameter real RB        = 1.0e3,
    parameter real RPARK     = 600.0,
    parameter real IJ        = 0.0,
    parameter real IREF      = VBL / (550.0 + RSEL + RROW) + VBL / RB + IJ,
    parameter real RX        = 20.0e3,
    parameter real CX        = 100.0e-15,
    parameter real T0_HIGH   = 2.0e-9,
    parameter real TAU_HIGH  = 0.1e-9,
    parameter real T0_LOW    = 0.2e-9,
    parameter real TAU_LOW   = 0.3e-9,
    parameter real TSR_SET   = 1.0e-9,
    parameter real TSR_RESET = 1.4e-9,
    parameter real TSEL      = 1.5e-9,
    parameter real TROW      = 6.0e-9,
    parameter real TROW_PROG = 50.0e-9,
    parameter real TROW_FALL = 1.0e-9,
    parameter real IPROG     = 12.0e-3,
    parameter real VPROG     = 3.3,
    parameter real VHEAD     = 0.3,
    parameter real RBIT      = 6.0,
    parameter real R_BLOWN   = 3.0e3,
    parameter real STOP_NS   = 15000.0
);

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         prog = 1'b0;
    logic [7:0]   addr = 8'd0;
    logic         dout, done;
    logic [255:0] q;

    // SEQUENCER OR EDGE LIST
    // With +edges=FILE the model's inputs come from the file, and the sequencer runs unheard
    logic        listed = 1'b0;
    logic        ren_walk, sae_walk, vsel_walk, pulse_walk, park_walk;
    logic [15:0] wl_walk, col_walk, pcol_walk;
    logic        ren_list = 1'b0, sae_list = 1'b0, vsel_list = 1'b0, pulse_list = 1'b0, park_list = 1'b0;
    logic [15:0] wl_list = '0, col_list = '0, pcol_list = '0;
    logic        ren, sae, vsel, pulse, park;
    logic [15:0] wl, col, pcol;

    otter_fuse_array_seq sequencer (
        .clk(clk), .rst_n(rst_n), .prog(prog), .addr(addr), .dout(dout),
        .ren(ren_walk), .sae(sae_walk), .vsel(vsel_walk), .pulse(pulse_walk), .wl(wl_walk),
        .col(col_walk), .park(park_walk), .pcol(pcol_walk), .q(q), .done(done)
    );

    assign ren   = listed ? ren_list   : ren_walk;
    assign sae   = listed ? sae_list   : sae_walk;
    assign vsel  = listed ? vsel_list  : vsel_walk;
    assign pulse = listed ? pulse_list : pulse_walk;
    assign park  = listed ? park_list  : park_walk;
    assign wl    = listed ? wl_list    : wl_walk;
    assign col   = listed ? col_list   : col_walk;
    assign pcol  = listed ? pcol_list  : pcol_walk;

    otter_fuse_array_model #(
        .VDD(VDD), .VG(VG), .VBL(VBL), .RCL(RCL), .RSEL(RSEL), .RROW(RROW), .RB(RB), .RPARK(RPARK),
        .IJ(IJ), .IREF(IREF), .RX(RX), .CX(CX), .T0_HIGH(T0_HIGH), .TAU_HIGH(TAU_HIGH),
        .T0_LOW(T0_LOW), .TAU_LOW(TAU_LOW), .TSR_SET(TSR_SET), .TSR_RESET(TSR_RESET), .TSEL(TSEL),
        .TROW(TROW), .TROW_PROG(TROW_PROG), .TROW_FALL(TROW_FALL), .IPROG(IPROG), .VPROG(VPROG),
        .VHEAD(VHEAD), .RBIT(RBIT), .R_BLOWN(R_BLOWN)
    ) array (
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .park(park),
        .wl(wl), .col(col), .pcol(pcol), .dout(dout)
    );

    // CLOCK AND RESET
    // First rising edge at 10 ns, 50 MHz, rst_n released at 25 ns. +program=ADDR programs
    // fuse (ADDR[3:0], ADDR[7:4]) before the walk.
    initial begin
        #10.0;
        forever begin
            clk = 1'b1;
            #10.0;
            clk = 1'b0;
            #10.0;
        end
    end

    initial begin
        int address;
        if ($value$plusargs("program=%d", address)) begin
            prog = 1'b1;
            addr = address[7:0];
        end
        #25.0 rst_n = 1'b1;
    end

    // FUSES
    // +fuses=FILE holds a line 'row column ohms' for each fuse, and 'open row column coulombs'
    // sets an opening charge; a fuse not listed stays open
    initial begin
        string path, kind;
        int file, row, column, count;
        real value;
        if (!$value$plusargs("fuses=%s", path)) $fatal(1, "no +fuses=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", kind, row, column, value);
            if (count != 4) $fatal(1, "unreadable line in %s", path);
            if (kind == "fuse") array.set_fuse(row, column, value);
            else if (kind == "open") array.set_opening_charge(row, column, value);
            else $fatal(1, "unknown line '%s' in %s", kind, path);
        end
        $fclose(file);
    end

    // EDGE LIST
    // +edges=FILE holds lines 'ns name index level' in time order, and 'ns end 0 0' last
    initial begin
        string path, name;
        int file, index, level, count;
        real at;
        if ($value$plusargs("edges=%s", path)) begin
            listed = 1'b1;
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %s %d %d\n", at, name, index, level);
                if (count != 4) $fatal(1, "unreadable line in %s", path);
                if (at < $realtime) $fatal(1, "edge at %0.4f ns out of order in %s", at, path);
                #(at - $realtime);
                if (name == "end") begin
                    $display("end %0.4f", $realtime);
                    $finish;
                end
                else if (name == "ren")   ren_list = level[0];
                else if (name == "sae")   sae_list = level[0];
                else if (name == "vsel")  vsel_list = level[0];
                else if (name == "pulse") pulse_list = level[0];
                else if (name == "park")  park_list = level[0];
                else if (name == "wl")    wl_list[index] = level[0];
                else if (name == "col")   col_list[index] = level[0];
                else if (name == "pcol")  pcol_list[index] = level[0];
                else $fatal(1, "unknown signal '%s' in %s", name, path);
            end
            $fatal(1, "%s has no end line", path);
        end
    end

    // RECORD
    always @(dout) $display("dout %b %0.4f", dout, $realtime);

    always @(posedge pulse) begin
        #10.0;
        $display("program %0d %0d %g %0.4f", array.target_row, array.target_column, array.current, $realtime);
    end

    always @(posedge done) if (!listed) begin
        #1.0;
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++)
                if (array.t_opened[row][column] >= 0.0)
                    $display("opened %0d %0d %0.4f", row, column, array.t_opened[row][column] * 1.0e9);
        $display("q %h", q);
        $display("done %0.4f", $realtime);
        $finish;
    end

    initial begin
        #(STOP_NS);
        $fatal(1, "no done by %0.1f ns", STOP_NS);
    end

endmodule
