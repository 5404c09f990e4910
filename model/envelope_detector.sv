// Square-law envelope detector with the pole of its loads and filter capacitors.
`timescale 1ns / 1ps

module envelope_detector #(
  parameter real STEP    = 2e-9,  // s
  parameter real GAIN    = 1e6,    // V/W of available carrier power
  parameter real POLE_HZ = 1e6
) (
  input  logic tick,
  input  real  rf_power,           // W, the carrier's available power
  output real  envelope            // V, outp - outn
);

  localparam real ALPHA = 1.0 - $exp(-2.0 * 3.14159265358979 * POLE_HZ * STEP);

  initial envelope = 0.0;

  // The drain current of a weak-inversion device rises with the square of its gate swing, so
  // the envelope is linear in the carrier's power.
  always @(posedge tick)
    envelope <= envelope + ALPHA * (GAIN * rf_power - envelope);

endmodule
