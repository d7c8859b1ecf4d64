// Bank sequencer and counter

// Timing of the convert phase, needed by the analog benches. E0 is the rising
// clock edge at which convert rises. With a rising release ramp_run rises at
// E0, with a falling release at the falling edge half a cycle before E0. In
// both cases count is k between E(k) and E(k+1), so count 0 is the cycle that
// starts at E0. The column's code for a decision rising at time t is then
// floor((t - E0) / 10 ns) + 2 - L, ignoring the flops' setup time.
module bank #(
  parameter int LATENCY_8X = 8,
  parameter int LATENCY_1X = 13,
  parameter bit FALLING_8X = 1'b0,
  parameter bit FALLING_1X = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        pd,
  input  logic        slope8x,
  output logic        rst_in,
  output logic        sel_in,
  output logic        az,
  output logic        ramp_run,
  output logic        en,
  output logic        slope8x_out,
  output logic [10:0] count,
  output logic        convert
);

  localparam int WAKE_CYCLES = 800;
  localparam int RESET_CYCLES = 100;
  localparam int RELEASE_CYCLES = 20;
  // rst falls one cycle after az. A longer gap lets the soft reset's creep,
  // which is faster after a bright frame, count as signal. The auto-zero
  // switches are open some 9 ns before rst starts to fall, which keeps
  // the feedthrough in the signal.
  localparam int RELEASE_RESET_CYCLES = 1;
  localparam int INTEGRATE_CYCLES = 200;
  localparam logic [10:0] LAST_8X = 11'(127 + LATENCY_8X);
  localparam logic [10:0] LAST_1X = 11'(1023 + LATENCY_1X);

  typedef enum logic [2:0] {
    IDLE, WAKE, RESET, RELEASE, INTEGRATE, CONVERT
  } phase_t;

  phase_t      phase, phase_next;
  logic [10:0] counter, counter_next;
  logic        run_meta, run_n;
  logic        awake, slope_fast;
  logic        rst_q, sel_q, az_q, ramp_rise, ramp_fall;
  logic        slow_enable_latched, slow_clk;

  // Choose the next phase
  // start is a level sampled in IDLE, so a start pulse must end before the
  // conversion does.
  wire [10:0] convert_last = slope_fast ? LAST_8X : LAST_1X;

  always_comb begin
    phase_next = phase;
    case (phase)
      IDLE:      if (start && awake) phase_next = RESET;
                 else if (start) phase_next = WAKE;
      WAKE:      if (counter == WAKE_CYCLES - 1) phase_next = RESET;
      RESET:     if (counter == RESET_CYCLES - 1) phase_next = RELEASE;
      RELEASE:   if (counter == RELEASE_CYCLES - 1) phase_next = INTEGRATE;
      INTEGRATE: if (counter == INTEGRATE_CYCLES - 1) phase_next = CONVERT;
      CONVERT:   if (counter == convert_last) phase_next = IDLE;
      default:   phase_next = IDLE;
    endcase
    counter_next = (phase_next != phase || phase_next == IDLE) ? 11'd0 : counter + 11'd1;
  end

  // Count on every edge
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) counter <= '0;
    else        counter <= counter_next;

  // Clock the phase and the controls only when they change
  wire slow_enable = phase_next != phase || phase == RELEASE || !run_n;

  always_latch
    if (!clk) slow_enable_latched <= slow_enable;

  assign slow_clk = clk & slow_enable_latched;

  // Hold the sequencer in power-down and reset
  // Assertion is asynchronous so that pd acts with the clock stopped. Release
  // goes through two flops, so start is honoured from the third rising edge
  // after pd falls and rst_n rises.
  wire hold_n = rst_n & ~pd;

  always_ff @(posedge slow_clk or negedge hold_n)
    if (!hold_n) {run_n, run_meta} <= 2'b00;
    else         {run_n, run_meta} <= {run_meta, 1'b1};

  always_ff @(posedge slow_clk or negedge run_n)
    if (!run_n) begin
      phase      <= IDLE;
      awake      <= 1'b0;
      slope_fast <= 1'b0;
      rst_q      <= 1'b0;
      sel_q      <= 1'b0;
      az_q       <= 1'b0;
      ramp_rise  <= 1'b0;
      convert    <= 1'b0;
    end else begin
      phase      <= phase_next;
      if (phase_next == RESET) awake <= 1'b1;
      if (phase == IDLE) slope_fast <= slope8x;
      rst_q      <= phase_next == WAKE || phase_next == RESET ||
                    (phase_next == RELEASE && counter_next < RELEASE_RESET_CYCLES);
      sel_q      <= phase_next != IDLE;
      az_q       <= phase_next == WAKE || phase_next == RESET;
      ramp_rise  <= phase_next == CONVERT;
      convert    <= phase_next == CONVERT;
    end

  // Release the ramp half a cycle early
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) ramp_fall <= 1'b0;
    else        ramp_fall <= phase_next == CONVERT;

  // Gate the analog controls
  // pd and rst_n act after the registers, so the analog blocks power down even
  // while the clock is stopped.
  wire falling = slope_fast ? FALLING_8X : FALLING_1X;

  assign en          = hold_n;
  assign rst_in      = rst_q & hold_n;
  assign sel_in      = sel_q & hold_n;
  assign az          = az_q & hold_n;
  assign ramp_run    = (falling ? ramp_fall : ramp_rise) & hold_n;
  assign slope8x_out = slope_fast;

  // Drive the count bus only during convert to save the columns' input power
  assign count = convert ? counter : 11'd0;

endmodule
