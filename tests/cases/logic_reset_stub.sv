// Bank and column with unknown outputs

// slope8x_out is x and count[10] is left undriven, so the bank shows two
// unknown bits, and each column's underflow is x, so 18 a moment in all.
module bank (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        pd,
  input  logic        slope8x,
  output wire         rst_in,
  output wire         sel_in,
  output wire         az,
  output wire         ramp_run,
  output wire         en,
  output wire         slope8x_out,
  output wire  [10:0] count,
  output wire         convert
);

  assign {rst_in, sel_in, az, ramp_run, en, convert} = '0;
  assign slope8x_out = 1'bx;
  assign count[9:0] = '0;

endmodule

module column (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,
  input  logic [10:0] count,
  input  logic        convert,
  input  logic        slope8x,
  output wire  [9:0]  code,
  output wire         valid,
  output wire         overflow,
  output wire         underflow
);

  assign code = '0;
  assign {valid, overflow} = '0;
  assign underflow = 1'bx;

endmodule
