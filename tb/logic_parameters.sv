// Model parameters of the logic testbench

// Hand-written, exact and noiseless, so that the testbench can place every
// decision in a chosen clock cycle. The ramp is straight from the moment
// ramp_run rises, and the comparator decides a fixed 6 ns after the balance
// crosses zero. The delay exceeds the ramp model's 5 ns update step, so no
// decision is pulled forward to the update that finds it. The latencies must
// equal the defaults of rtl/bank.sv, which the testbench checks at time 0.
package model_parameters;

  // Latency of the code, clock cycles
  localparam int  LATENCY_8X = 8;
  localparam int  LATENCY_1X = 13;
  localparam int  SEED = 1;

  // Ramp: 0.5 V in 1024 cycles at 1x, eight times that at 8x
  localparam real RAMP_START_1X = 0.0;
  localparam real RAMP_SLOPE_1X = 48.828125e3;
  localparam real RAMP_CURVATURE_1X = 0.0;
  localparam real RAMP_START_8X = 0.0;
  localparam real RAMP_SLOPE_8X = 390.625e3;
  localparam real RAMP_CURVATURE_8X = 0.0;
  localparam real RAMP_STOP_1X = 1.3;
  localparam real RAMP_STOP_8X = 1.3;

  // Comparator with no offset, noise, slope dependence or column follow
  localparam real COMPARATOR_OFFSET = 0.0;
  localparam real COMPARATOR_HYSTERESIS = 0.5e-3;
  localparam real COMPARATOR_NOISE = 0.0;
  localparam real COMPARATOR_DELAY_8X = 6.0e-9;
  localparam real COMPARATOR_DELAY_EXPONENT = 0.0;
  localparam real COMPARATOR_COLUMN_FOLLOW = 0.0;

  // Pixel, bypassed by the driven column in every conversion
  localparam real TEMPERATURE = 300.15;
  localparam real PIXEL_RESET_LEVEL = 2.3;
  localparam real PIXEL_RESET_SLOPE = 0.035;
  localparam real PIXEL_FEEDTHROUGH = 0.02;
  localparam real PIXEL_CAPACITANCE = 25.0e-15;
  localparam real PIXEL_REFERENCE = 2.3;
  localparam real PIXEL_OFFSET = 1.5;
  localparam real PIXEL_GAIN = 0.85;
  localparam real PIXEL_BEND = 0.0;

endpackage
