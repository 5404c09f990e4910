// Two AC-coupled gain stages of the preamp, each with its output limit and its pole.
`timescale 1ns / 1ps

module preamp #(
  parameter real STEP             = 2e-9,
  parameter real FIRST_GAIN       = 9.0,
  parameter real FIRST_LIMIT      = 0.8,    // V, tail current times load
  parameter real FIRST_HIGHPASS   = 7e3,    // Hz, coupling capacitor and bias resistor
  parameter real FIRST_LOWPASS    = 5e6,    // Hz
  parameter real SECOND_GAIN      = 2.5,
  parameter real SECOND_LIMIT     = 0.2,
  parameter real SECOND_HIGHPASS  = 7e3,
  parameter real SECOND_LOWPASS   = 2.5e6
) (
  input  logic tick,
  input  real  in,
  output real  out
);

  localparam real TWO_PI = 2.0 * 3.14159265358979;
  localparam real FIRST_HOLD   = 1.0 - $exp(-TWO_PI * FIRST_HIGHPASS * STEP);
  localparam real FIRST_SETTLE = 1.0 - $exp(-TWO_PI * FIRST_LOWPASS * STEP);
  localparam real SECOND_HOLD   = 1.0 - $exp(-TWO_PI * SECOND_HIGHPASS * STEP);
  localparam real SECOND_SETTLE = 1.0 - $exp(-TWO_PI * SECOND_LOWPASS * STEP);

  // A differential pair in weak inversion steers its tail as tanh of its input, so each stage
  // is its small-signal gain folded into a tanh that ends at the stage's limit.
  function automatic real limited(input real drive, input real gain, input real limit);
    return limit * $tanh(gain * drive / limit);
  endfunction

  real first_coupling, first_out, second_coupling;  // coupling terms are the voltage held across each capacitor

  initial begin
    first_coupling  = 0.0;
    first_out       = 0.0;
    second_coupling = 0.0;
    out             = 0.0;
  end

  // FIRST STAGE
  always @(posedge tick) begin
    first_coupling <= first_coupling + FIRST_HOLD * (in - first_coupling);
    first_out      <= first_out + FIRST_SETTLE * (limited(in - first_coupling, FIRST_GAIN, FIRST_LIMIT) - first_out);
  end

  // SECOND STAGE
  always @(posedge tick) begin
    second_coupling <= second_coupling + SECOND_HOLD * (first_out - second_coupling);
    out             <= out + SECOND_SETTLE * (limited(first_out - second_coupling, SECOND_GAIN, SECOND_LIMIT) - out);
  end

endmodule
