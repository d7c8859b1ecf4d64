// Logic testbench around the model

`timescale 1ns/1ps

module tb_logic
  import model_parameters::*;
;

  localparam int  COLUMNS = 16;
  localparam real PERIOD = 10.0;
  localparam int  CYCLE_LIMIT = 40000;

  // Column levels, V
  localparam real BASE = PIXEL_OFFSET;
  localparam real RAISED = 0.05;
  localparam real FAR = 1.2;

  // Targets that are not a decision count
  localparam int EARLY = -1;
  localparam int NEVER = -2;

  // Count at which the clock stops in the pd case
  localparam int STOP_COUNT = 60;

  logic        clk = 1'b0, clock_on = 1'b1;
  logic        rst_n = 1'b0, start = 1'b0, pd = 1'b1, slope8x = 1'b1;
  logic        drive = 1'b1;
  wire         rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;
  wire  [10:0] count;
  real         ramp;
  real         photocurrent [COLUMNS];
  real         driven_col [COLUMNS];
  real         col [COLUMNS];
  wire  [9:0]  code [COLUMNS];
  wire  [COLUMNS-1:0] valid, overflow, underflow;

  // Stimulus and results
  int          target [COLUMNS];
  real         phase [COLUMNS];
  logic        active_fast;
  int          plan [$];
  logic        plan_fast;
  int          cases = 0, checks = 0, failures = 0;
  int          case_checks, case_failures;
  int          count_errors = 0;
  int          ticks = 0;
  logic [12:0] shown [COLUMNS];
  logic [12:0] changed_to [COLUMNS];
  bit          changed [COLUMNS];
  bit          holding = 1'b0;
  realtime     released, convert_rise;
  realtime     rise [5], width [5];

  // Clock, stopped low when clock_on is cleared
  // Every tick counts against the limit, with the clock stopped too, so a
  // testbench that waits for an edge that never comes still ends.
  initial forever begin
    #(PERIOD / 2);
    ticks++;
    if (clock_on) clk = ~clk;
    if (ticks > 2 * CYCLE_LIMIT) $fatal(1, "tb_logic: no end after %0d cycles", CYCLE_LIMIT);
  end

  bank bank (
    .clk, .rst_n, .start, .pd, .slope8x,
    .rst_in, .sel_in, .az, .ramp_run, .en, .slope8x_out, .count, .convert
  );

  ramp_model #(
    .START_1X(RAMP_START_1X), .SLOPE_1X(RAMP_SLOPE_1X), .CURVATURE_1X(RAMP_CURVATURE_1X),
    .START_8X(RAMP_START_8X), .SLOPE_8X(RAMP_SLOPE_8X), .CURVATURE_8X(RAMP_CURVATURE_8X)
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

  function automatic int latency(input logic fast);
    return fast ? LATENCY_8X : LATENCY_1X;
  endfunction

  function automatic int top_code(input logic fast);
    return fast ? 127 : 1023;
  endfunction

  function automatic logic falling_release(input logic fast);
    return fast ? bank.FALLING_8X : bank.FALLING_1X;
  endfunction

  // Count every check, print each failure
  task automatic check(input string what, input logic condition);
    checks++;
    case_checks++;
    if (condition !== 1'b1) begin
      failures++;
      case_failures++;
      $display("tb_logic: FAIL at %0.1f ns: case %0d: %s", $realtime, cases, what);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_checks = 0;
    case_failures = 0;
    $display("tb_logic: case %0d: %s", cases, name);
  endtask

  task automatic end_case;
    if (case_failures == 0) $display("tb_logic: case %0d passed, %0d checks", cases, case_checks);
    else $display("tb_logic: case %0d failed %0d of %0d checks", cases, case_failures, case_checks);
  endtask

  // Use a reduction because Icarus gives a wrong $isunknown on a concatenation
  function automatic logic known(input logic [65:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  // Time the controls while high
  wire [4:0] controls = {convert, ramp_run, sel_in, rst_in, az};

  for (genvar k = 0; k < 5; k++) begin : timers
    always @(posedge controls[k]) rise[k] = $realtime;
    always @(negedge controls[k]) width[k] = $realtime - rise[k];
  end

  function automatic int cycles(input realtime span);
    return $rtoi(span / PERIOD + 0.5);
  endfunction

  // Follow the count bus
  // In convert the count is the number of rising edges since convert rose,
  // and outside it the bus is held at 0. Errors add up until the next check.
  always @(posedge convert) convert_rise = $realtime;

  always @(negedge clk)
    if (convert) begin
      if (count !== 11'($rtoi(($realtime - convert_rise) / PERIOD))) count_errors++;
    end else if (count !== 11'd0) count_errors++;

  // Hold every column at BASE through az
  always @(posedge az)
    for (int i = 0; i < COLUMNS; i++) driven_col[i] = BASE;

  // Raise the early columns after az opens
  // The comparator model interpolates the crossing from its last update, so a
  // lone step long after az would place the crossing back at az, and the
  // model's wait for its delay would be negative and never end. The column
  // first steps down, then rises 1 ns later.
  always @(negedge rst_in) begin
    for (int i = 0; i < COLUMNS; i++)
      if (target[i] == EARLY) driven_col[i] = BASE - 1e-3;
    #1;
    for (int i = 0; i < COLUMNS; i++)
      if (target[i] == EARLY) driven_col[i] = BASE + RAISED;
  end

  // Place the column levels as ramp_run rises
  // The straight ramp then crosses each column the comparator's delay before
  // its decision time. convert rises at the next rising edge, where counting
  // starts. A decision that the ramp cannot reach so early moves later in its
  // cycle, which leaves its count as it was.
  always @(posedge ramp_run) begin
    realtime first_edge, decision, earliest, crossing;
    real slope, start_delay, delay, level;
    released = $realtime;
    first_edge = released + (clk ? 0.0 : PERIOD / 2);
    slope = active_fast ? RAMP_SLOPE_8X : RAMP_SLOPE_1X;
    start_delay = (active_fast ? RAMP_START_8X : RAMP_START_1X) * 1e9;
    delay = COMPARATOR_DELAY_8X * 1e9;
    earliest = released + start_delay + delay + 1.0;
    for (int i = 0; i < COLUMNS; i++)
      if (target[i] == NEVER) driven_col[i] = BASE - FAR;
      else if (target[i] >= 0) begin
        decision = first_edge + target[i] * PERIOD + phase[i];
        if (decision < earliest) decision = earliest;
        if (decision > first_edge + (target[i] + 1) * PERIOD - 1.0)
          $fatal(1, "tb_logic: column %0d cannot decide at count %0d", i, target[i]);
        crossing = decision - delay;
        level = slope * (crossing - released - start_delay) * 1e-9 + COMPARATOR_OFFSET;
        driven_col[i] = BASE - level;
      end
  end

  // Expected code, from the count at the decision
  // The two-flop synchroniser delays the capture by two cycles, so the
  // captured count is the count at the decision plus 2, and the code is that
  // less L. An early decision is seen at count 0.
  task automatic expected(input int column, input logic fast,
                          output int value, output logic over, output logic under);
    int decided;
    over = 1'b0;
    under = 1'b0;
    if (target[column] == NEVER) begin
      value = 1023;
      over = 1'b1;
    end else begin
      decided = target[column] == EARLY ? 0 : target[column];
      value = decided + 2 - latency(fast);
      if (value < 0) begin
        value = 0;
        under = 1'b1;
      end else if (value > top_code(fast)) begin
        value = 1023;
        over = 1'b1;
      end
    end
  endtask

  task automatic check_column(input int column, input logic fast, input string when);
    int value;
    logic over, under;
    expected(column, fast, value, over, under);
    check($sformatf("%scolumn %0d target %0d: code %0d flags %b%b%b, expected %0d flags 1%b%b",
                    when, column, target[column], code[column], valid[column], overflow[column],
                    underflow[column], value, over, under),
          valid[column] === 1'b1 && code[column] === 10'(value) &&
          overflow[column] === over && underflow[column] === under);
  endtask

  // Keep what the columns show, then check that it is held until convert
  // A change caused by convert rising is not counted, because convert is
  // already high when the column's outputs follow it.
  for (genvar i = 0; i < COLUMNS; i++) begin : watchers
    always @(valid[i], overflow[i], underflow[i], code[i])
      if (holding && convert === 1'b0 && !changed[i]) begin
        changed[i] = 1'b1;
        changed_to[i] = {valid[i], overflow[i], underflow[i], code[i]};
      end
  end

  task automatic take_shown;
    for (int i = 0; i < COLUMNS; i++) begin
      shown[i] = {valid[i], overflow[i], underflow[i], code[i]};
      changed[i] = 1'b0;
    end
    holding = 1'b1;
  endtask

  task automatic check_held;
    if (holding)
      for (int i = 0; i < COLUMNS; i++)
        check($sformatf("column %0d held until convert: code %0d flags %b, changed to %0d flags %b",
                        i, shown[i][9:0], shown[i][12:10], changed_to[i][9:0], changed_to[i][12:10]),
              !changed[i]);
    holding = 1'b0;
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic set_targets(input int part);
    for (int i = 0; i < COLUMNS; i++) begin
      target[i] = part * COLUMNS + i < plan.size() ? plan[part * COLUMNS + i] : NEVER;
      phase[i] = i % 2 == 0 ? 3.0 : 8.0;
    end
  endtask

  // Run one conversion, then check the controls and every column
  task automatic conversion(input logic fast, input bit wake);
    int az_cycles, rst_cycles, sel_cycles, ramp_cycles, convert_cycles, span;
    active_fast = fast;
    slope8x = fast;
    pulse_start;
    @(posedge convert) check_held;
    @(negedge sel_in);
    #1;
    az_cycles = cycles(width[0]);
    rst_cycles = cycles(width[1]);
    sel_cycles = cycles(width[2]);
    ramp_cycles = cycles(width[3]);
    convert_cycles = cycles(width[4]);
    span = top_code(fast) + 1 + latency(fast);
    check($sformatf("az for %0d cycles", az_cycles), az_cycles == (wake ? 900 : 100));
    check($sformatf("rst_in for %0d cycles", rst_cycles), rst_cycles == az_cycles + bank.RELEASE_RESET_CYCLES);
    check("az, rst_in and sel_in rise together", rise[0] == rise[1] && rise[1] == rise[2]);
    check($sformatf("ramp_run for %0d cycles", ramp_cycles), ramp_cycles == span);
    check($sformatf("convert for %0d cycles", convert_cycles), convert_cycles == span);
    check($sformatf("sel_in for %0d cycles", sel_cycles), sel_cycles == az_cycles + 20 + 200 + ramp_cycles);
    check($sformatf("ramp_run %0.1f ns before convert", convert_rise - released),
          convert_rise - released == (falling_release(fast) ? PERIOD / 2 : 0.0));
    check("slope8x_out", slope8x_out === fast);
    check("en high", en === 1'b1);
    check($sformatf("count bus wrong at %0d falling edges", count_errors), count_errors == 0);
    count_errors = 0;
    for (int i = 0; i < COLUMNS; i++) check_column(i, fast, "");
    take_shown;
  endtask

  task automatic run_plan(input string name, input bit wake);
    int parts;
    parts = (plan.size() + COLUMNS - 1) / COLUMNS;
    begin_case(name);
    for (int part = 0; part < parts; part++) begin
      set_targets(part);
      conversion(plan_fast, wake && part == 0);
    end
    end_case;
  endtask

  task automatic new_plan(input logic fast);
    plan_fast = fast;
    plan.delete();
  endtask

  task automatic add(input int decision);
    plan.push_back(decision);
  endtask

  task automatic add_code(input int value);
    plan.push_back(value + latency(plan_fast) - 2);
  endtask

  task automatic add_counts(input int first, input int last);
    for (int k = first; k <= last; k++) plan.push_back(k);
  endtask

  // Codes at both ends of the range, underflow and overflow
  task automatic plan_codes(input logic fast);
    int top = top_code(fast);
    new_plan(fast);
    add_code(0);
    add_code(1);
    add_code(top - 1);
    add_code(top);
    add_code(2);
    add_code(top / 2);
    add_code(top / 2 + 1);
    add_code(top - 2);
    add(EARLY);
    add(0);
    add_code(-1);
    add_code(top + 1);
    add(top + latency(fast));
    add(NEVER);
    add_code(top / 4);
    add_code(3 * top / 4);
  endtask

  // Stop the clock in convert, then raise pd
  task automatic power_down_in_convert;
    begin_case("8x, pd raised with the clock stopped in convert");
    new_plan(1'b1);
    add(EARLY);
    add(0);
    add_code(0);
    add_code(1);
    add_code(10);
    add_code(STOP_COUNT - 3 + 2 - LATENCY_8X);
    add_code(STOP_COUNT - 2 + 2 - LATENCY_8X);
    add_code(100);
    add_code(127);
    add(NEVER);
    set_targets(0);
    active_fast = 1'b1;
    slope8x = 1'b1;
    pulse_start;
    @(posedge convert) check_held;
    repeat (STOP_COUNT) @(posedge clk);
    @(negedge clk) clock_on = 1'b0;
    #50;
    check("ramp_run and convert high with the clock stopped", ramp_run === 1'b1 && convert === 1'b1);

    // Raise pd
    pd = 1'b1;
    #0.001;
    check("controls low at once with pd and no clock",
          {en, ramp_run, az, rst_in, sel_in, convert} === 6'b0);
    check("count cleared by pd", count === 11'd0);

    // Expect the captured codes, and overflow where nothing was captured
    for (int i = 0; i < COLUMNS; i++) begin
      if (target[i] >= STOP_COUNT - 2) target[i] = NEVER;
      check_column(i, 1'b1, "after pd, ");
    end
    take_shown;

    // Lower pd, then restart the clock
    #100 pd = 1'b0;
    #1;
    check("en follows pd", en === 1'b1);
    check("controls stay low until the clock returns",
          {ramp_run, az, rst_in, sel_in, convert} === 5'b0);
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #1 check("sequencer idle after pd", {ramp_run, az, rst_in, sel_in, convert} === 5'b0);
    end_case;
  endtask

  // Pull rst_n low in convert
  task automatic reset_in_convert;
    begin_case("1x, rst_n pulled low in convert");
    plan_codes(1'b0);
    set_targets(0);
    active_fast = 1'b0;
    slope8x = 1'b0;
    pulse_start;
    @(posedge convert) check_held;
    repeat (500) @(posedge clk);
    #3 rst_n = 1'b0;
    #0.001;
    check("controls low at once in reset", {en, ramp_run, az, rst_in, sel_in, convert} === 6'b0);
    check("count cleared by reset", count === 11'd0);
    for (int i = 0; i < COLUMNS; i++)
      check($sformatf("column %0d cleared by reset", i),
            {valid[i], overflow[i], underflow[i]} === 3'b0 && code[i] === 10'd0);
    take_shown;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1 check("sequencer idle after reset", {ramp_run, az, rst_in, sel_in, convert} === 5'b0);
    check("en high after reset", en === 1'b1);
    end_case;
  endtask

  initial begin
    for (int i = 0; i < COLUMNS; i++) begin
      photocurrent[i] = 0.0;
      driven_col[i] = BASE;
      target[i] = NEVER;
      phase[i] = 5.0;
    end

    // Refuse a parameter package out of step with the bank
    if (bank.LATENCY_8X != LATENCY_8X || bank.LATENCY_1X != LATENCY_1X)
      $fatal(1, "tb_logic: package latencies %0d and %0d, bank has %0d and %0d",
             LATENCY_8X, LATENCY_1X, bank.LATENCY_8X, bank.LATENCY_1X);

    // Power up through reset and pd
    begin_case("reset and power-down at start");
    #22;
    check("outputs known in reset", known({rst_in, sel_in, az, ramp_run, en, slope8x_out,
                                           count, convert, valid, overflow, underflow}));
    for (int i = 0; i < COLUMNS; i++) check($sformatf("column %0d code known in reset", i), known(code[i]));
    check("en low in reset", en === 1'b0);
    rst_n = 1'b1;
    #40;
    check("controls low in power-down", {en, ramp_run, az, rst_in, sel_in, convert} === 6'b0);
    pd = 1'b0;
    #1 check("en follows pd", en === 1'b1);
    repeat (3) @(posedge clk);
    end_case;

    // 8x
    plan_codes(1'b1);
    run_plan("8x after power-down, codes 0, 1, 126 and 127, underflow and overflow", 1'b1);
    new_plan(1'b1);
    add_counts(0, LATENCY_8X + 1);
    run_plan($sformatf("8x, decisions at counts 0 to %0d", LATENCY_8X + 1), 1'b0);
    new_plan(1'b1);
    add_counts(128, 127 + LATENCY_8X);
    run_plan($sformatf("8x, decisions in the last %0d counts, 128 to %0d", LATENCY_8X, 127 + LATENCY_8X), 1'b0);

    // 1x
    plan_codes(1'b0);
    run_plan("1x, codes 0, 1, 1022 and 1023, underflow and overflow", 1'b0);
    new_plan(1'b0);
    add_counts(0, LATENCY_1X + 1);
    run_plan($sformatf("1x, decisions at counts 0 to %0d", LATENCY_1X + 1), 1'b0);
    new_plan(1'b0);
    add_counts(1024, 1023 + LATENCY_1X);
    run_plan($sformatf("1x, decisions in the last %0d counts, 1024 to %0d", LATENCY_1X, 1023 + LATENCY_1X), 1'b0);

    // pd with the clock stopped, then a clean restart
    power_down_in_convert;
    plan_codes(1'b1);
    run_plan("8x after pd in convert, codes 0, 1, 126 and 127, underflow and overflow", 1'b1);

    // Reset in convert, then a clean restart
    reset_in_convert;
    plan_codes(1'b0);
    run_plan("1x after reset in convert, codes 0, 1, 1022 and 1023, underflow and overflow", 1'b1);

    $display("tb_logic: summary cases=%0d checks=%0d failures=%0d", cases, checks, failures);
    if (failures != 0) $fatal(1, "tb_logic: %0d failures", failures);
    $finish;
  end

endmodule
