// Bank activity for the power estimate

`timescale 1ns/1ps

module tb_power #(
  parameter int LATENCY = 4
);

  localparam int COLUMNS = 16;

  reg                clk = 1'b0;
  reg                rst_n, start = 1'b0, pd = 1'b1, slope8x = 1'b0;
  reg  [COLUMNS-1:0] decision = '0;
  wire               rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire [10:0]        count;
  wire [COLUMNS*10-1:0] code;
  wire [COLUMNS-1:0] valid, overflow, underflow;
  string             vcd;
  int                failures = 0;

  always #5 clk = ~clk;

  bank16 dut (
    .clk, .rst_n, .start, .pd, .slope8x, .decision,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert,
    .code, .valid, .overflow, .underflow
  );

  // Spread the columns over the code range
  function automatic int target(input int column);
    return 32 + 64 * column;
  endfunction

  for (genvar i = 0; i < COLUMNS; i++) begin : deciders
    always @(posedge convert) begin
      #((target(i) + LATENCY - 2) * 10 + 3);
      decision[i] = 1'b1;
    end
  end

  task automatic conversion;
    decision = '0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge convert);
    @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "tb_power: no +vcd= given");
    #2 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #20 pd = 1'b0;
    repeat (4) @(posedge clk);

    // Leave the wake phase out of the record
    $display("tb_power: first conversion, not recorded");
    conversion;

    $display("tb_power: 1x conversion recorded in %s", vcd);
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    conversion;

    for (int i = 0; i < COLUMNS; i++)
      if (code[i*10 +: 10] !== 10'(target(i)) || valid[i] !== 1'b1 || overflow[i] || underflow[i]) begin
        failures++;
        $display("tb_power: column %0d code %0d, expected %0d", i, code[i*10 +: 10], target(i));
      end
    if (failures != 0) $fatal(1, "tb_power: %0d columns wrong", failures);
    $display("tb_power: codes correct, end at %0t", $realtime);
    $finish;
  end

  initial begin
    #1ms $fatal(1, "tb_power: time-out");
  end

endmodule
