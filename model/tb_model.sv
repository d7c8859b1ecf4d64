// Model testbench

`timescale 1ns/1ps

module tb_model
  import model_parameters::*;
;

  localparam int COLUMNS = 16;

  logic        clk = 1'b0, rst_n = 1'b0, pd = 1'b1, start = 1'b0, slope8x = 1'b1;
  logic        drive = 1'b0;
  wire         rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire  [10:0] count;
  real         ramp;
  real         photocurrent [COLUMNS];
  real         driven_col [COLUMNS];
  real         col [COLUMNS];
  wire  [9:0]  code [COLUMNS];
  wire  [COLUMNS-1:0] valid, overflow, underflow;
  string       mode;
  int          conversions, columns;

  // Clock as the column bench has it: first rising edge at 5 ns
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5 clk = 1'b0;
      #5;
    end
  end

  bank #(.LATENCY_8X(LATENCY_8X), .LATENCY_1X(LATENCY_1X)) bank (
    .clk, .rst_n, .start, .pd, .slope8x,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert
  );

  ramp_model #(
    .START_1X(RAMP_START_1X), .SLOPE_1X(RAMP_SLOPE_1X), .CURVATURE_1X(RAMP_CURVATURE_1X),
    .START_8X(RAMP_START_8X), .SLOPE_8X(RAMP_SLOPE_8X), .CURVATURE_8X(RAMP_CURVATURE_8X),
    .STOP_1X(RAMP_STOP_1X), .STOP_8X(RAMP_STOP_8X)
  ) ramp_generator (
    .ramp_run, .slope8x(slope8x_out), .ramp
  );

  for (genvar i = 0; i < COLUMNS; i++) begin : columns_of_bank
    channel #(.COLUMN_SEED(SEED + 10 * i)) channel (
      .clk, .rst_n, .rst(rst_in), .sel(sel_in), .az, .en, .count, .convert,
      .slope8x(slope8x_out), .ramp, .photocurrent(photocurrent[i]),
      .drive, .driven_col(driven_col[i]), .col(col[i]),
      .code(code[i]), .valid(valid[i]), .overflow(overflow[i]), .underflow(underflow[i])
    );
  end

  task automatic pulse_start(input realtime moment);
    #(moment - $realtime);
    start = 1'b1;
    #50 start = 1'b0;
  endtask

  task automatic report(input int conversion);
    @(posedge valid[0]);
    #20;
    for (int i = 0; i < columns; i++)
      $display("code %0d %0d %0d %0d %0d", conversion, i, code[i], overflow[i], underflow[i]);
  endtask

  // Run the column bench's three conversions at 8x, the first straight after pd
  // Starts and photocurrent pulses come as plusargs in ns and A.
  task automatic agreement();
    real starts [3], begins [3], widths [3], currents [3];
    real start, begin_at, width, current;
    for (int n = 0; n < 3; n++) begin
      if (!$value$plusargs($sformatf("start%0d=%%f", n + 1), start) ||
          !$value$plusargs($sformatf("integrate%0d=%%f", n + 1), begin_at) ||
          !$value$plusargs($sformatf("width%0d=%%f", n + 1), width) ||
          !$value$plusargs($sformatf("current%0d=%%f", n + 1), current))
        $fatal(1, "tb_model: conversion %0d needs +start, +integrate, +width and +current", n + 1);
      starts[n] = start;
      begins[n] = begin_at;
      widths[n] = width;
      currents[n] = current;
    end
    columns = 1;
    slope8x = 1'b1;
    for (int n = 0; n < 3; n++) begin
      pulse_start(starts[n]);
      #(begins[n] - $realtime) photocurrent[0] = currents[n];
      #(widths[n]) photocurrent[0] = 0.0;
      report(n + 1);
    end
  endtask

  // Convert dark frames at 1x on every column
  task automatic dark();
    columns = COLUMNS;
    slope8x = 1'b0;
    for (int n = 0; n < conversions; n++) begin
      pulse_start($realtime + 100);
      report(n + 1);
    end
  endtask

  // Sweep the driven column evenly from +below to +above LSB past the top, one level a column and conversion
  task automatic histogram();
    real lsb, low, high, level, below, above;
    if (!$value$plusargs("below=%f", below) || !$value$plusargs("above=%f", above))
      $fatal(1, "tb_model: histogram needs +below and +above");
    columns = COLUMNS;
    slope8x = 1'b0;
    drive = 1'b1;
    lsb = RAMP_SLOPE_1X * 10e-9;
    low = -below * lsb;
    high = (1024.0 + above) * lsb;
    for (int n = 0; n < conversions; n++) begin
      for (int i = 0; i < COLUMNS; i++) driven_col[i] = PIXEL_OFFSET;
      pulse_start($realtime + 100);
      @(negedge rst_in);
      for (int i = 0; i < COLUMNS; i++) begin
        level = low + (high - low) * ((n * COLUMNS + i) + 0.5) / (conversions * COLUMNS);
        driven_col[i] = PIXEL_OFFSET - level;
      end
      report(n + 1);
    end
  endtask

  initial begin
    for (int i = 0; i < COLUMNS; i++) begin
      photocurrent[i] = 0.0;
      driven_col[i] = 0.0;
    end
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("conversions=%d", conversions)) conversions = 1;
    $display("tb_model: %s", mode);

    // Release reset and pd as the column bench does
    #100 rst_n = 1'b1;
    #200 pd = 1'b0;
    if (mode == "agreement") agreement();
    else if (mode == "dark") dark();
    else if (mode == "histogram") histogram();
    else $fatal(1, "tb_model: unknown mode %s", mode);
    $display("tb_model: done");
    $finish;
  end

endmodule
