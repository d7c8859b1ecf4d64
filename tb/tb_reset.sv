// Reset test of the bank and its columns

`timescale 1ns/1ps

module tb_reset;

  localparam int COLUMNS = 16;
  localparam int SETTLE_CYCLES = 8;

  logic              clk, rst_n, pd, start, slope8x;
  logic [COLUMNS-1:0] decision;
  wire               rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire  [10:0]       count;
  wire  [9:0]        code [COLUMNS];
  wire  [COLUMNS-1:0] valid, overflow, underflow;
  int                unknowns = 0, bits = 0;

  // Drive every input from time 0
  // The values are set by a procedure and not by declaration initialisers,
  // which raise no event, so the flops' asynchronous resets see rst_n fall.
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    pd = 1'b1;
    start = 1'b0;
    slope8x = 1'b0;
    decision = '0;
  end

  always #5 clk = ~clk;

  bank bank (
    .clk, .rst_n, .start, .pd, .slope8x,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert
  );

  for (genvar i = 0; i < COLUMNS; i++) begin : columns_of_bank
    column column (
      .clk, .rst_n, .decision(decision[i]), .count, .convert, .slope8x(slope8x_out),
      .code(code[i]), .valid(valid[i]), .overflow(overflow[i]), .underflow(underflow[i])
    );
  end

  // Count the unknown bits of one output, naming each
  task automatic tally(input string moment, input string name, input logic [10:0] value, input int width);
    for (int b = 0; b < width; b++) begin
      bits++;
      if (value[b] === 1'bx || value[b] === 1'bz) begin
        unknowns++;
        if (width > 1) $display("tb_reset: unknown %s: %s[%0d] is %b", moment, name, b, value[b]);
        else $display("tb_reset: unknown %s: %s is %b", moment, name, value[b]);
      end
    end
  endtask

  task automatic survey(input string moment);
    int earlier = unknowns;
    tally(moment, "rst_in", rst_in, 1);
    tally(moment, "sel_in", sel_in, 1);
    tally(moment, "az", az, 1);
    tally(moment, "ramp_run", ramp_run, 1);
    tally(moment, "en", en, 1);
    tally(moment, "slope8x_out", slope8x_out, 1);
    tally(moment, "count", count, 11);
    tally(moment, "convert", convert, 1);
    for (int i = 0; i < COLUMNS; i++) begin
      tally(moment, $sformatf("column %0d code", i), code[i], 10);
      tally(moment, $sformatf("column %0d valid", i), valid[i], 1);
      tally(moment, $sformatf("column %0d overflow", i), overflow[i], 1);
      tally(moment, $sformatf("column %0d underflow", i), underflow[i], 1);
    end
    $display("tb_reset: %s: %0d unknown", moment, unknowns - earlier);
  endtask

  initial begin
    // Check before the first clock edge, then after some cycles in reset
    #2 survey("in reset before any clock edge");
    repeat (SETTLE_CYCLES) @(posedge clk);
    #2 survey("in reset after clock edges");

    // Release reset, then pd, and stay idle
    @(negedge clk) rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    #2 survey("after rst_n rises, pd high");
    @(negedge clk) pd = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);
    #2 survey("after pd falls, idle");

    $display("tb_reset: summary unknown=%0d bits=%0d", unknowns, bits);
    $finish;
  end

endmodule
