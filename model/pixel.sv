// 3T pixel model

`timescale 1ns/1ps

module pixel_model #(
  parameter real RESET_LEVEL = 2.3,      // soft reset law: pd = RESET_LEVEL + RESET_SLOPE * ln(t + t0), t in s
  parameter real RESET_SLOPE = 0.035,    // n kT/q of the reset device in subthreshold, V
  parameter real FEEDTHROUGH = 0.02,     // drop of pd as rst falls, V
  parameter real CAPACITANCE = 25e-15,   // photodiode with the follower's gate, F
  parameter real REFERENCE = 2.3,        // pd where the follower law is centred, V
  parameter real OFFSET = 1.5,           // column at pd = REFERENCE, V
  parameter real GAIN = 0.85,            // follower gain at REFERENCE
  parameter real BEND = 0.0,             // follower curvature, 1/V
  parameter real TEMPERATURE = 300.15,   // K
  parameter int  SEED = 1,
  parameter real STEP = 5.0              // ns between updates of pd
) (
  input  logic rst,
  input  logic sel,
  input  real  photocurrent,
  output real  pd,
  output real  col
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real RESET_NOISE = $sqrt(BOLTZMANN * TEMPERATURE / (2.0 * CAPACITANCE));

  real    reset_start, start_offset;
  integer seed = SEED;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Start the soft reset from the level that the last frame left
  // rst's rise couples the same step up that its fall couples down. Then
  // pd = A + S ln(t + t0) holds from any start pd0 when t0 = exp((pd0 - A) / S),
  // so a bright frame (low pd0) gives a small t0 and a steeper creep at az.
  always @(posedge rst) begin
    reset_start = $realtime;
    start_offset = $exp((pd + FEEDTHROUGH - RESET_LEVEL) / RESET_SLOPE);
  end

  // Sample the reset noise and the feedthrough as rst falls
  always @(negedge rst)
    pd = pd - FEEDTHROUGH + RESET_NOISE * gaussian();

  // Charge the photodiode while rst is high, discharge it by the photocurrent after
  initial begin
    pd = 0.0;
    forever begin
      #(STEP);
      if (rst)
        pd = RESET_LEVEL + RESET_SLOPE * $ln(($realtime - reset_start) * 1e-9 + start_offset);
      else
        pd = pd - photocurrent * STEP * 1e-9 / CAPACITANCE;
    end
  end

  // Follow pd onto the column while selected
  always @*
    col = sel ? OFFSET + GAIN * (pd - REFERENCE) + BEND * (pd - REFERENCE) ** 2 : 0.0;

endmodule
