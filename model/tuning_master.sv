// Tuning master: the replica's gm/C against the calibration tone, one comparison a strobe.
`timescale 1ns / 1ps

module tuning_master #(
  parameter real GM_C_PER_UNIT = 1.87e4,  // 1/s, as in the biquad
  parameter real OFFSET_CODES  = 0.0,     // change of decision above the slave's ideal code
  parameter real TONE_HZ       = 250e3
) (
  input  logic [5:0] code,
  input  logic       strobe,
  input  logic       power_down,
  output logic       cmp                  // 1 when gm/C is too high
);

  localparam real TONE_OMEGA = 2.0 * 3.14159265358979 * TONE_HZ;

  // The replica, detectors and stored offsets come down to one threshold on the code, so the
  // whole offset is carried as codes.
  logic decision = 1'b0;
  real  shift = 0.0;                      // codes added to OFFSET_CODES by +master_offset_shift

  initial void'($value$plusargs("master_offset_shift=%f", shift));

  always @(posedge strobe)
    decision <= (52.0 + code - OFFSET_CODES - shift) * GM_C_PER_UNIT > TONE_OMEGA;

  assign cmp = decision && !power_down;

endmodule
