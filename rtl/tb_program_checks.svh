// Program-sequence checks that both sequencers' testbenches include inside their modules.

// The bench declares PERIOD, PROG_CYCLES, VWL_CYCLES, ROW_TO_PULSE, ADDR_BITS, CHECK_BITS,
// OUTPUT_BITS and OUTPUT_NAMES ahead of the include, drives watched with its outputs, and
// provides check_safety, which is called in both phases of every cycle.

// PROGRAM STEPS
// Cycles from the first rising edge after the release, as the read walk counts them
localparam int VSEL_RISE  = 2;
localparam int ROW_RISE   = VSEL_RISE + VWL_CYCLES;
localparam int PULSE_RISE = ROW_RISE + ROW_TO_PULSE;
localparam int PULSE_FALL = PULSE_RISE + PROG_CYCLES;
localparam int ROW_FALL   = PULSE_FALL + 1;
localparam int VSEL_FALL  = ROW_FALL + 1;
localparam int PROG_WALK  = VSEL_FALL + VWL_CYCLES;      // ren rises
localparam int READ_WALK  = 2;

// A reset that cuts a program sequence drops vsel at once, and the next walk raises wl0
// three cycles after the release, so rst_n is held low long enough for vwl to settle.
localparam int CUT_RESET  = VWL_CYCLES - 3;

// SCORE
int passed = 0;
int failed = 0;
int unknown_outputs = 0;
logic                   watch_unknown = 1'b0;
logic [OUTPUT_BITS-1:0] watched;
logic [OUTPUT_BITS-1:0] unknown_seen = '0;

task automatic check(input string name, input logic [CHECK_BITS-1:0] got, input logic [CHECK_BITS-1:0] want,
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

// The reduction XOR is x only when some bit is x or z. It is taken before the bit loop, and
// in place of the slower $isunknown, because watched changes in every cycle.
task automatic note_unknown();
    logic [OUTPUT_BITS-1:0] now;
    now = watched;
    if (^now !== 1'bx) return;
    for (int i = 0; i < OUTPUT_BITS; i++)
        if ((now[i] === 1'bx || now[i] === 1'bz) && !unknown_seen[i]) begin
            unknown_seen[i] = 1'b1;
            unknown_outputs++;
            $display("FAIL %0t ps: output bit %0d of %s is unknown", $time, i, OUTPUT_NAMES);
        end
endtask

always @(watched)
    if (watch_unknown) note_unknown();

// FORBIDDEN STATES
// Sampled in both phases of every cycle, and at every switch of vsel. taken is the address
// of the sequence under way, as the sequencer sampled it at the release.
logic [ADDR_BITS-1:0] taken = '0;
realtime     vsel_switched = -1.0e6;
realtime     wl_cleared = -1.0e6;       // wl was last non-zero up to here
logic [15:0] wl_before = '0;
int          unsafe = 0;

task automatic unsafe_state(input string what);
    unsafe++;
    failed++;
    $display("FAIL %0t ps: %s", $time, what);
endtask

// The pulse needs ren low, vsel high for VWL_CYCLES and exactly the row of taken, and no row
// may be up while vwl settles.
task automatic check_program_states();
    if (pulse === 1'b1) begin
        if (ren !== 1'b0) unsafe_state("pulse with ren high");
        if (^wl === 1'bx || wl == '0 || (wl & (wl - 16'd1)) != '0)
            unsafe_state($sformatf("pulse with wl = %h", wl));
        else if (wl !== 16'd1 << taken[3:0])
            unsafe_state($sformatf("pulse on wl = %h, address %h", wl, taken));
        if (vsel !== 1'b1) unsafe_state("pulse with vsel low");
        else if ($realtime - vsel_switched < VWL_CYCLES * PERIOD)
            unsafe_state($sformatf("pulse %0.1f ns after vsel rose", $realtime - vsel_switched));
    end
    if (wl !== '0 && $realtime - vsel_switched < VWL_CYCLES * PERIOD)
        unsafe_state($sformatf("wl = %h %0.1f ns after vsel switched", wl, $realtime - vsel_switched));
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
