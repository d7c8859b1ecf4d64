// Auto-zeroed comparator model

`timescale 1ns/1ps

module comparator_model #(
  parameter real OFFSET = 0.0,            // residual rising trip at the column after auto-zero, V
  parameter real HYSTERESIS = 0.5e-3,     // V at the column
  parameter real NOISE = 200e-6,          // rms at the column, one sample a decision
  parameter real DELAY_8X = 140e-9,       // from the trip to out, at the 8x slope, s
  parameter real SLOPE_8X = 390.6e3,      // slope at which DELAY_8X holds, V/s
  parameter real DELAY_EXPONENT = 0.5,    // delay goes as slope^-DELAY_EXPONENT
  parameter real COLUMN_FOLLOW = 0.0,     // column's rise over the ramp's slope, through C2 and C1, s
  parameter int  SEED = 2
) (
  input  logic en,
  input  logic az,
  input  real  col,
  input  real  ramp,
  output logic out
);

  localparam real STEP_SLOPE = 1e9;       // V/s

  real    column_zero, ramp_zero, trip, balance, last_balance, last_time;
  real    ramp_slope = 0.0, last_ramp = 0.0, last_ramp_time = 0.0;
  logic   tripped;
  integer seed = SEED;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Delay from the moment the balance crosses the trip, at the balance's slope
  function automatic real delay(input real slope);
    return DELAY_8X * (slope / SLOPE_8X) ** (-DELAY_EXPONENT);
  endfunction

  // Store the column and ramp as az opens, with this decision's noise
  always @(negedge az) begin
    column_zero = col;
    ramp_zero = ramp;
    trip = OFFSET + NOISE * gaussian();
    last_balance = 0.0;
    last_time = $realtime;
    tripped = 1'b0;
  end

  initial begin
    out = 1'b0;
    tripped = 1'b0;
  end

  always @(posedge az or negedge en) begin
    tripped = 1'b0;
    out = 1'b0;
  end

  // Follow the balance on x: the ramp's rise less the column's fall
  // The crossing is placed between two updates by linear interpolation, and
  // out follows it by the slope-dependent delay. A step within one moment
  // (rst's feedthrough on the column) counts as a steep edge.
  always @(ramp or col) if (en && !az) begin
    real moment, slope, now;
    now = $realtime;
    if (now > last_ramp_time) begin
      ramp_slope = (ramp - last_ramp) / ((now - last_ramp_time) * 1e-9);
      last_ramp = ramp;
      last_ramp_time = now;
    end
    balance = (ramp - ramp_zero) - (column_zero - col - COLUMN_FOLLOW * ramp_slope);
    if (!tripped && balance >= trip && balance > last_balance) begin
      tripped = 1'b1;
      if (now > last_time) begin
        slope = (balance - last_balance) / ((now - last_time) * 1e-9);
        moment = last_time + (trip - last_balance) / (balance - last_balance) * (now - last_time);
      end else begin
        slope = STEP_SLOPE;
        moment = now;
      end
      fork
        rise(moment + delay(slope) * 1e9 - now);
      join_none
    end else if (tripped && balance < trip - HYSTERESIS) begin
      tripped = 1'b0;
      out = 1'b0;
    end
    last_balance = balance;
    last_time = now;
  end

  // A delay shorter than the time since the interpolated crossing acts at once
  task automatic rise(input real wait_ns);
    if (wait_ns > 0.0) #(wait_ns);
    if (tripped && en && !az) out = 1'b1;
  endtask

endmodule
