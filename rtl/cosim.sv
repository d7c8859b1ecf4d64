// Bank and one column for d_cosim

`timescale 1ns/1ps

// Bit order of the vectors, most significant first as in the d_cosim instance:
//   din  = {decision_n, slope8x, pd, start, rst_n, clk}
//   dout = {underflow, overflow, valid, code[9:0], convert,
//           slope8x_out, en, ramp_run, az, sel_in, rst_in}
// decision_n is the comparator output after sg13g2_inv_1, so it is active low.
module cosim #(
  parameter int LATENCY_8X = 8,
  parameter int LATENCY_1X = 13,
  parameter bit FALLING_8X = 1'b0,
  parameter bit FALLING_1X = 1'b1
) (
  input  wire [5:0]  din,
  output wire [19:0] dout
);

  wire        clk = din[0];
  wire        rst_n = din[1];
  wire        start = din[2];
  wire        pd = din[3];
  wire        slope8x = din[4];
  wire        decision = ~din[5];
  wire        rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire        valid, overflow, underflow;
  wire [10:0] count;
  wire [9:0]  code;

  bank #(
    .LATENCY_8X(LATENCY_8X), .LATENCY_1X(LATENCY_1X),
    .FALLING_8X(FALLING_8X), .FALLING_1X(FALLING_1X)
  ) bank (
    .clk, .rst_n, .start, .pd, .slope8x,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert
  );

  column #(
    .LATENCY_8X(LATENCY_8X), .LATENCY_1X(LATENCY_1X)
  ) column (
    .clk, .rst_n, .decision, .count, .convert, .slope8x(slope8x_out),
    .code, .valid, .overflow, .underflow
  );

  assign dout = {underflow, overflow, valid, code, convert,
                 slope8x_out, en, ramp_run, az, sel_in, rst_in};

endmodule
