// Bank and column smoke testbench

`timescale 1ns/1ps

module tb_logic #(
  parameter int LATENCY = 4,
  parameter bit FALLING = 1'b0
);

  localparam int COLUMNS = 16;
  localparam int NEVER = -1;
  localparam int EARLY = -2;

  logic        clk = 1'b0, clock_on = 1'b1;
  logic        rst_n, start = 1'b0, pd = 1'b1, slope8x = 1'b1;
  logic [COLUMNS-1:0] decision = '0;
  wire         rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire  [10:0] count;
  wire  [9:0]  code [COLUMNS];
  wire  [COLUMNS-1:0] valid, overflow, underflow;
  int          target [COLUMNS];
  int          fast_targets [COLUMNS];
  int          slow_targets [COLUMNS];
  realtime     rise [4], width [4];
  int          failures = 0;

  always #5 if (clock_on) clk = ~clk;

  bank #(
    .LATENCY_8X(LATENCY), .LATENCY_1X(LATENCY), .FALLING_8X(FALLING), .FALLING_1X(FALLING)
  ) dut_bank (
    .clk, .rst_n, .start, .pd, .slope8x,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert
  );

  for (genvar i = 0; i < COLUMNS; i++) begin : columns
    column #(.LATENCY_8X(LATENCY), .LATENCY_1X(LATENCY)) dut_column (
      .clk, .rst_n, .decision(decision[i]), .count, .convert, .slope8x(slope8x_out),
      .code(code[i]), .valid(valid[i]), .overflow(overflow[i]), .underflow(underflow[i])
    );

    // Raise the decision so that the ideal code is the target
    always @(posedge convert)
      if (target[i] >= 0) begin
        #((target[i] + LATENCY - 2) * 10 + 3);
        decision[i] = 1'b1;
      end
  end

  task automatic check(input string what, input logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // Time the controls while high
  wire [3:0] controls = {ramp_run, sel_in, rst_in, az};

  for (genvar k = 0; k < 4; k++) begin : timers
    always @(posedge controls[k]) rise[k] = $realtime;
    always @(negedge controls[k]) width[k] = $realtime - rise[k];
  end

  // Use a reduction because Icarus gives a wrong $isunknown on a concatenation
  function automatic logic known(input logic [65:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Run one conversion and check every column against its target
  task automatic conversion(input logic fast, input bit wake);
    int az_cycles, rst_cycles, sel_cycles, ramp_cycles, limit;
    slope8x = fast;
    for (int i = 0; i < COLUMNS; i++) begin
      target[i] = fast ? fast_targets[i] : slow_targets[i];
      decision[i] = target[i] == EARLY;
    end
    pulse_start;
    @(negedge sel_in);
    #1;
    az_cycles = width[0] / 10;
    rst_cycles = width[1] / 10;
    sel_cycles = width[2] / 10;
    ramp_cycles = width[3] / 10;
    limit = fast ? 127 : 1023;
    check($sformatf("az for %0d cycles", az_cycles), az_cycles == (wake ? 900 : 100));
    check($sformatf("rst_in for %0d cycles", rst_cycles), rst_cycles == az_cycles + 10);
    check($sformatf("ramp_run for %0d cycles", ramp_cycles), ramp_cycles == limit + 1 + LATENCY);
    check($sformatf("sel_in for %0d cycles", sel_cycles), sel_cycles == az_cycles + 20 + 200 + ramp_cycles);
    check("slope8x_out", slope8x_out == fast);
    #1;
    for (int i = 0; i < COLUMNS; i++) begin
      int expected;
      logic expect_over, expect_under;
      expect_under = target[i] == EARLY;
      expect_over = target[i] == NEVER || target[i] > limit;
      expected = expect_under ? 0 : expect_over ? 1023 : target[i];
      check($sformatf("column %0d code %0d flags %b%b%b, expected %0d flags 1%b%b", i, code[i],
                     valid[i], overflow[i], underflow[i], expected, expect_over, expect_under),
            valid[i] && code[i] == expected &&
            overflow[i] == expect_over && underflow[i] == expect_under);
    end
  endtask

  initial begin
    fast_targets = '{EARLY, 0, 1, 2, 7, 31, 63, 64, 65, 100, 125, 126, 127, 128, NEVER, 3};
    slow_targets = '{0, 1, 2, 100, 255, 256, 511, 512, 700, 1000, 1020, 1021, 1022, 1023, NEVER, EARLY};
    $display("tb_logic: reset");
    #2 rst_n = 1'b0;
    #20;
    check("outputs known in reset", known({rst_in, sel_in, az, ramp_run, en, slope8x_out,
                                           count, convert, valid, overflow, underflow}));
    for (int i = 0; i < COLUMNS; i++) check("code known in reset", known(code[i]));
    check("en low in power-down", en == 1'b0);
    rst_n = 1'b1;
    #40 pd = 1'b0;
    #1 check("en follows pd", en == 1'b1);
    repeat (3) @(posedge clk);

    $display("tb_logic: 8x after power-down, with wake");
    conversion(1'b1, 1'b1);
    $display("tb_logic: 8x again, no wake");
    conversion(1'b1, 1'b0);
    $display("tb_logic: 1x");
    conversion(1'b0, 1'b0);

    // Stop the clock during convert, then power down
    $display("tb_logic: power-down with the clock stopped");
    for (int i = 0; i < COLUMNS; i++) target[i] = NEVER;
    pulse_start;
    @(posedge convert);
    repeat (20) @(posedge clk);
    #2 clock_on = 1'b0;
    #50 check("ramp_run high before pd", ramp_run == 1'b1);
    pd = 1'b1;
    #1 check("controls low with pd and no clock",
             {en, ramp_run, az, rst_in, sel_in} == 5'b0);
    #100 pd = 1'b0;
    #1 check("controls stay low until the clock returns", {ramp_run, az, rst_in, sel_in} == 4'b0);
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #1 check("sequencer idle after pd", {ramp_run, az, rst_in, sel_in, convert} == 5'b0);

    $display("tb_logic: 8x after power-down, with wake");
    conversion(1'b1, 1'b1);

    // Reset during convert
    $display("tb_logic: reset during convert");
    pulse_start;
    @(posedge convert);
    #33 rst_n = 1'b0;
    #1 check("controls low in reset", {en, ramp_run, az, rst_in, sel_in, convert} == 6'b0);
    for (int i = 0; i < COLUMNS; i++) check("column cleared by reset", !valid[i] && code[i] == 0);

    if (failures == 0) $display("tb_logic: PASS");
    else $fatal(1, "tb_logic: %0d failures", failures);
    $finish;
  end

  initial begin
    #10ms $fatal(1, "tb_logic: time-out");
  end

endmodule
