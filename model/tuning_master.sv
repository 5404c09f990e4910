// Tuning master: the replica's swing against the divider's square, one comparison a strobe.
`timescale 1ns / 1ps

module tuning_master #(
  parameter real DRIVE             = 23e-3,  // V, replica input, differential peak to peak
  parameter real DIVIDER_RATIO     = 6.6,    // comparison taps over replica input, peak to peak
  parameter real SQUARE_COUPLING   = 0.54,   // swing at the square's detectors over a tap's swing
  parameter real GAIN_PER_UNIT     = 0.085,  // replica output over input, peak to peak, per DAC unit
  parameter real REPLICA_COUPLING  = 0.51,   // swing at the replica's detectors over a replica output's swing
  parameter real HOLD_SHAPE_ERROR  = 0.0,    // V, a pair's hold error on the cusp less that on the plateau
  parameter real STORED_OFFSET     = 0.0     // V, comparison threshold after step 0, referred to the holds
) (
  input  logic [5:0] code,
  input  logic       strobe,
  input  logic       power_down,
  output logic       cmp                     // 1 when gm/C is too high
);

  localparam real BASE_UNITS = 52.0;

  // HELD LEVELS
  // A shared pair holds the mean of its two peaks, which lies half a side's peak-to-peak swing
  // (a quarter of the differential) above the clamp level, plus the detectors' hold error.
  function automatic real square_level();
    return 0.25 * SQUARE_COUPLING * DIVIDER_RATIO * DRIVE;
  endfunction

  function automatic real replica_level(real units);
    return 0.25 * REPLICA_COUPLING * GAIN_PER_UNIT * units * DRIVE + HOLD_SHAPE_ERROR;
  endfunction

  function automatic real held_difference(real units);
    return replica_level(units) - square_level() - STORED_OFFSET;
  endfunction

  // DECISION
  // +master_offset_shift adds codes to the point where the decision changes.
  real  shift = 0.0;
  real  slope;
  logic decision = 1'b0;

  initial begin
    void'($value$plusargs("master_offset_shift=%f", shift));
    slope = held_difference(1.0) - held_difference(0.0);
    if (slope <= 0.0) $fatal(1, "the replica's held level does not rise with the code");
    $display("model_master_change_code = %.6f", -held_difference(0.0) / slope - BASE_UNITS + shift);
  end

  always @(posedge strobe)
    decision <= held_difference(BASE_UNITS + code) - shift * slope > 0.0;

  assign cmp = decision && !power_down;

endmodule
