// Sine sweep of the model's biquad at one code, read by correlation over whole cycles.
`timescale 1ns / 1ps
`include "model_parameters.svh"

`ifndef MODEL_STEP
`define MODEL_STEP 2e-9
`endif

module biquad_response;

  localparam real STEP      = `MODEL_STEP;
  localparam real TWO_PI    = 2.0 * 3.14159265358979;
  localparam real AMPLITUDE = 1e-3;   // V
  localparam real SETTLE_S  = 100e-6;
  localparam int  CYCLES    = 10;

  logic       tick = 1'b0;
  logic [5:0] code;
  real        in = 0.0, bandpass, lowpass;

  always #(STEP * 0.5e9) tick = !tick;

  biquad #(
    .STEP          (STEP),
    .GM_C_PER_UNIT (`BIQUAD_GM_C_PER_UNIT),
    .QUALITY       (`BIQUAD_QUALITY),
    .PEAK_GAIN     (`BIQUAD_PEAK_GAIN)
  ) filter (
    .tick     (tick),
    .in       (in),
    .code     (code),
    .bandpass (bandpass),
    .lowpass  (lowpass)
  );

  integer file, chosen, points, point, count, measured;
  real    start_hz, stop_hz, frequency, phase, in_phase, quadrature;
  string  name;

  initial begin
    if (!$value$plusargs("code=%d", chosen)) $fatal(1, "no +code given");
    if (!$value$plusargs("start_hz=%f", start_hz)) $fatal(1, "no +start_hz given");
    if (!$value$plusargs("stop_hz=%f", stop_hz)) $fatal(1, "no +stop_hz given");
    if (!$value$plusargs("points=%d", points) || points < 3) $fatal(1, "+points must be 3 or more");
    if (!$value$plusargs("response=%s", name)) $fatal(1, "no +response file given");
    code = chosen;
    file = $fopen(name, "w");
    if (file == 0) $fatal(1, "cannot write %s", name);

    // Points are spaced evenly in log frequency, and the phase runs on from one to the next.
    phase = 0.0;
    for (point = 0; point < points; point++) begin
      frequency = start_hz * (stop_hz / start_hz) ** (1.0 * point / (points - 1));
      measured = $rtoi(CYCLES / (frequency * STEP) + 0.5);
      in_phase = 0.0;
      quadrature = 0.0;
      for (count = -$rtoi(SETTLE_S / STEP); count < measured; count++) begin
        @(posedge tick);
        if (count >= 0) begin
          in_phase   += bandpass * $sin(phase);
          quadrature += bandpass * $cos(phase);
        end
        phase = phase + TWO_PI * frequency * STEP;
        if (phase > TWO_PI) phase -= TWO_PI;
        in <= AMPLITUDE * $sin(phase);
      end
      $fwrite(file, "%.9e %.9e\n", frequency, 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / measured / AMPLITUDE);
    end

    $fclose(file);
    $finish;
  end

endmodule
