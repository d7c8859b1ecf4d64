// One column of the model

`timescale 1ns/1ps

module channel
  import model_parameters::*;
#(
  parameter int COLUMN_SEED = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rst,
  input  logic        sel,
  input  logic        az,
  input  logic        en,
  input  logic [10:0] count,
  input  logic        convert,
  input  logic        slope8x,
  input  real         ramp,
  input  real         photocurrent,
  input  logic        drive,
  input  real         driven_col,
  output real         col,
  output logic [9:0]  code,
  output logic        valid,
  output logic        overflow,
  output logic        underflow
);

  real  pixel_col, pd;
  logic decision;

  pixel_model #(
    .RESET_LEVEL(PIXEL_RESET_LEVEL), .RESET_SLOPE(PIXEL_RESET_SLOPE),
    .FEEDTHROUGH(PIXEL_FEEDTHROUGH), .CAPACITANCE(PIXEL_CAPACITANCE),
    .REFERENCE(PIXEL_REFERENCE), .OFFSET(PIXEL_OFFSET), .GAIN(PIXEL_GAIN), .BEND(PIXEL_BEND),
    .TEMPERATURE(TEMPERATURE), .SEED(2 * COLUMN_SEED)
  ) pixel (
    .rst, .sel, .photocurrent, .pd, .col(pixel_col)
  );

  // Take the column from the pixel, or from the testbench for a histogram
  always @* col = drive ? driven_col : pixel_col;

  comparator_model #(
    .OFFSET(COMPARATOR_OFFSET), .HYSTERESIS(COMPARATOR_HYSTERESIS), .NOISE(COMPARATOR_NOISE),
    .DELAY_8X(COMPARATOR_DELAY_8X), .SLOPE_8X(RAMP_SLOPE_8X), .DELAY_EXPONENT(COMPARATOR_DELAY_EXPONENT),
    .COLUMN_FOLLOW(COMPARATOR_COLUMN_FOLLOW),
    .SEED(2 * COLUMN_SEED + 1)
  ) comparator (
    .en, .az, .col, .ramp, .out(decision)
  );

  column #(.LATENCY_8X(LATENCY_8X), .LATENCY_1X(LATENCY_1X)) logic_column (
    .clk, .rst_n, .decision, .count, .convert, .slope8x,
    .code, .valid, .overflow, .underflow
  );

endmodule
