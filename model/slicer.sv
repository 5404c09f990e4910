// Slicer: a resistor-loaded preamp with its pole, then a StrongARM deciding on the clock.
`timescale 1ns / 1ps

module slicer #(
  parameter real STEP    = 2e-9,
  parameter real GAIN    = 7.0,
  parameter real POLE_HZ = 600e3,
  parameter real OFFSET  = 0.0      // V at the preamp input, 1 above it
) (
  input  logic tick,
  input  logic clock,
  input  real  in,
  output logic bit_out
);

  localparam real SETTLE = 1.0 - $exp(-2.0 * 3.14159265358979 * POLE_HZ * STEP);

  real amplified;
  real shift = 0.0;                 // mV added to OFFSET by +slicer_offset_shift_mv

  initial begin
    amplified = 0.0;
    bit_out   = 1'b0;
    void'($value$plusargs("slicer_offset_shift_mv=%f", shift));
  end

  always @(posedge tick)
    amplified <= amplified + SETTLE * (GAIN * (in - OFFSET - 1e-3 * shift) - amplified);

  // The NOR latch holds the last decision between clock edges.
  always @(posedge clock)
    bit_out <= amplified > 0.0;

endmodule
