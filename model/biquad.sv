// Gm-C band-pass biquad of two integrators whose gm/C follows the DAC code.
`timescale 1ns / 1ps

module biquad #(
  parameter real STEP          = 2e-9,
  parameter real GM_C_PER_UNIT = 1.87e4,  // 1/s, integrator gm/C for one DAC unit
  parameter real QUALITY       = 4.0,
  parameter real PEAK_GAIN     = 1.0
) (
  input  logic       tick,
  input  real        in,
  input  logic [5:0] code,
  output real        bandpass,
  output real        lowpass
);

  // The five ota tails carry 52 + code DAC units, and gm follows the tail current in weak
  // inversion.
  real omega, bandpass_next;

  initial begin
    bandpass = 0.0;
    lowpass  = 0.0;
  end

  // The lowpass update takes the new bandpass value (semi-implicit Euler), which keeps the
  // loop's centre frequency exact to second order in the step.
  always @(posedge tick) begin
    omega         = (52.0 + code) * GM_C_PER_UNIT;
    bandpass_next = bandpass + STEP * omega * (PEAK_GAIN / QUALITY * in - bandpass / QUALITY - lowpass);
    bandpass     <= bandpass_next;
    lowpass      <= lowpass + STEP * omega * bandpass_next;
  end

endmodule
