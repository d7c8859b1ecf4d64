// Ramp generator model

`timescale 1ns/1ps

module ramp_model #(
  parameter real START_1X = 20e-9,        // from ramp_run to the ramp leaving its reset level, s
  parameter real SLOPE_1X = 48.8e3,       // V/s at the start
  parameter real CURVATURE_1X = 0.0,      // V/s^2
  parameter real START_8X = 20e-9,
  parameter real SLOPE_8X = 390.6e3,
  parameter real CURVATURE_8X = 0.0,
  parameter real STOP_1X = 1.3,           // highest level the ramp reached in its run, V
  parameter real STOP_8X = 1.3,
  parameter real STEP = 5.0               // ns between updates
) (
  input  logic ramp_run,
  input  logic slope8x,
  output real  ramp
);

  real released;

  always @(posedge ramp_run) released = $realtime;

  // Rise along ramp = S t + K t^2 from the start up to the stop, held at vss by the reset switch
  initial begin
    ramp = 0.0;
    forever begin
      real elapsed, start, slope, curvature, stop;
      #(STEP);
      start = slope8x ? START_8X : START_1X;
      slope = slope8x ? SLOPE_8X : SLOPE_1X;
      curvature = slope8x ? CURVATURE_8X : CURVATURE_1X;
      stop = slope8x ? STOP_8X : STOP_1X;
      elapsed = ($realtime - released) * 1e-9 - start;
      if (!ramp_run || elapsed <= 0.0) ramp = 0.0;
      else ramp = slope * elapsed + curvature * elapsed ** 2;
      if (ramp > stop) ramp = stop;
    end
  end

endmodule
