// Column capture and code

// The clock gates are a latch and an AND written here, because the kit's
// sg13g2_lgcp_1 is marked dont_use in its Liberty and the same source must
// run in Icarus without the kit's cell models.
module column #(
  parameter int LATENCY_8X = 8,
  parameter int LATENCY_1X = 13
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,
  input  logic [10:0] count,
  input  logic        convert,
  input  logic        slope8x,
  output logic [9:0]  code,
  output logic        valid,
  output logic        overflow,
  output logic        underflow
);

  localparam logic [10:0] LATENCY_FAST = 11'(LATENCY_8X);
  localparam logic [10:0] LATENCY_SLOW = 11'(LATENCY_1X);

  logic        sync_enable_latched, capture_enable_latched;
  logic        sync_clk, capture_clk;
  logic        sync_first, sync_second;
  logic        hit, finished, held_fast;
  logic [10:0] held;

  // Gate the clock to the convert phase until the capture
  // count is 0 only before the first gated edge, which marks the start of a
  // conversion without a flop of its own.
  wire first = count == 11'd0;
  wire sync_enable = convert && (first || !hit);

  always_latch
    if (!clk) sync_enable_latched <= sync_enable;

  assign sync_clk = clk & sync_enable_latched;

  // Gate the capture clock to the first edge and the capture edge
  // The second gate hangs from the first, so its latch toggles only while
  // the synchroniser runs and the capture register sees two edges a conversion.
  wire capture_enable = first || sync_second && !hit;

  always_latch
    if (!sync_clk) capture_enable_latched <= capture_enable;

  assign capture_clk = sync_clk & capture_enable_latched;

  // Synchronise the decision
  // These flops are cleared while convert is low, so a decision left high
  // from the last conversion is seen as a new edge at the first gated edge.
  always_ff @(posedge sync_clk or negedge convert)
    if (!convert) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= decision;
      sync_second <= sync_first;
    end

  // Clear at the first edge, then capture the count once
  // held also loads count at the first edge, which saves a multiplexer on
  // each bit and is never shown because hit is low then.
  always_ff @(posedge capture_clk or negedge rst_n)
    if (!rst_n) begin
      held      <= '0;
      held_fast <= 1'b0;
      hit       <= 1'b0;
      finished  <= 1'b0;
    end else begin
      held      <= count;
      held_fast <= slope8x;
      hit       <= !first;
      finished  <= 1'b1;
    end

  // Form the code and flags
  // valid rises as convert falls and drops when the next convert begins. A
  // conversion cut short by pd leaves valid high with whatever was captured.
  // The latency follows the slope captured with the count, because the bank
  // changes slope8x at the next start and clears it in power-down while the
  // code is still shown.
  wire [10:0] latency = held_fast ? LATENCY_FAST : LATENCY_SLOW;
  wire [10:0] offset  = held - latency;
  wire        below   = hit && held < latency;
  wire        above   = finished && !hit || hit && !below && offset > 11'd1023;

  assign underflow = below;
  assign overflow  = above;
  assign code      = above ? 10'd1023 : hit && !below ? offset[9:0] : 10'd0;
  assign valid     = finished && !convert;

endmodule
