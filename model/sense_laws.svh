// CLAMP LAW
// The follower holds the bitline at VBL when the column draws the trip current and drops by
// RCL for every ampere more, so Vbl = V0 - RCL Icol with Icol = G Vbl, where G is the
// conductance that the model's column_current() finds on the bitline.
localparam real ITRIP = IREF - IJ;
localparam real V0    = VBL + RCL * ITRIP;

function automatic real clamp_current(input real conductance);
    return conductance * V0 / (1.0 + conductance * RCL);
endfunction

// NODE X
// X - VG relaxes with RX CX to (IREF - IJ - Icol) RX, so it starts as the ramp
// (IREF - IJ - Icol) t / CX, and stops at the bitline below and at VDD above.
localparam real TAUX   = RX * CX;
localparam real X_LOW  = VBL - VG;
localparam real X_HIGH = VDD - VG;

real x_start = 0.0;                 // X - VG at t_start, V
real x_final = 0.0;                 // where X - VG is heading, V
real t_start = 0.0;                 // s

function automatic real now();
    return $realtime * 1.0e-9;
endfunction

function automatic real x_now();
    real x;
    x = x_final + (x_start - x_final) * $exp(-(now() - t_start) / TAUX);
    if (x < X_LOW)  x = X_LOW;
    if (x > X_HIGH) x = X_HIGH;
    return x;
endfunction

task automatic update_load();
    if (ren === 1'b1) begin
        x_start = x_now();
        x_final = (ITRIP - column_current()) * RX;
    end else begin
        x_start = 0.0;
        x_final = 0.0;
    end
    t_start = now();
endtask

// STROBE
// The StrongARM decides on dV = X - VG after T0 + TAU ln(VDD / |dV|), and the SR latch passes
// a change of the bit on to dout. Each sign has its own T0 and TAU, because with X above VG the
// input on X starves its own side and inn alone charges the output.
int unsigned decision = 0;          // numbers each strobe, so a cleared read is dropped

initial dout = 1'b0;

function automatic real decision_delay(input real dv);
    if (dv > 0.0) return T0_HIGH + TAU_HIGH * $ln(VDD / (dv + 1.0e-12)) + TSR_SET;
    return T0_LOW + TAU_LOW * $ln(VDD / (1.0e-12 - dv)) + TSR_RESET;
endfunction

task automatic deliver(input logic bit_read, input real delay, input int unsigned number);
    #(delay * 1.0e9);
    if (ren === 1'b1 && number == decision) dout = bit_read;
endtask
