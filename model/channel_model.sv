// Real-number model of the channel: calibration through cal_logic, then a keyed burst.
`timescale 1ns / 1ps
`include "model_parameters.svh"

`ifndef MODEL_STEP
`define MODEL_STEP 2e-9
`endif

module channel_model;

  localparam real STEP          = `MODEL_STEP;  // s
  localparam real RELEASE_NS    = 15e3;
  localparam real CAL_LIMIT_NS  = 130e3;
  localparam real CYCLE_S       = 4e-6;
  localparam int  CYCLES        = 8;
  localparam real TAIL_S        = 1e-6;

  // CLOCKS AND RESET
  // As in benches/harness.inc, clk_sar rises a quarter of a slice period ahead of a clk_slice
  // edge, so the logic's sample of it is no race.
  logic tick      = 1'b0;
  logic clk_slice = 1'b1;
  logic clk_sar   = 1'b0;
  logic rst_n     = 1'b0;

  always #(STEP * 0.5e9) tick = !tick;
  always #250 clk_slice = !clk_slice;

  initial begin
    #6875;
    forever begin
      clk_sar = 1'b1;
      #5000;
      clk_sar = 1'b0;
      #5000;
    end
  end

  // CALIBRATION LOGIC
  logic [5:0] code;
  logic       cal_done, master_pd, det_rst, share, strobe, zero, store, cmp;

  cal_logic search (
    .clk_slice (clk_slice),
    .clk_sar   (clk_sar),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .code_in   (6'd0),
    .code_load (1'b0),
    .code      (code),
    .cal_done  (cal_done),
    .master_pd (master_pd),
    .det_rst   (det_rst),
    .share     (share),
    .strobe    (strobe),
    .zero      (zero),
    .store     (store)
  );

  tuning_master #(
    .DRIVE            (`MASTER_DRIVE),
    .DIVIDER_RATIO    (`MASTER_DIVIDER_RATIO),
    .SQUARE_COUPLING  (`MASTER_SQUARE_COUPLING),
    .GAIN_PER_UNIT    (`MASTER_GAIN_PER_UNIT),
    .REPLICA_COUPLING (`MASTER_REPLICA_COUPLING),
    .HOLD_SHAPE_ERROR (`MASTER_HOLD_SHAPE_ERROR),
    .STORED_OFFSET    (`MASTER_STORED_OFFSET)
  ) master (
    .code       (code),
    .strobe     (strobe),
    .power_down (master_pd),
    .cmp        (cmp)
  );

  // SIGNAL PATH
  real  rf_power = 0.0;
  real  envelope, amplified, bandpass, lowpass;
  real  filter_noise = 0.0;
  logic slice_clock, bit_out;

  envelope_detector #(
    .STEP    (STEP),
    .GAIN    (`DETECTOR_GAIN),
    .POLE_HZ (`DETECTOR_POLE_HZ)
  ) detector (
    .tick     (tick),
    .rf_power (rf_power),
    .envelope (envelope)
  );

  preamp #(
    .STEP            (STEP),
    .FIRST_GAIN      (`PREAMP_FIRST_GAIN),
    .FIRST_LIMIT     (`PREAMP_FIRST_LIMIT),
    .FIRST_HIGHPASS  (`PREAMP_FIRST_HIGHPASS_HZ),
    .FIRST_LOWPASS   (`PREAMP_FIRST_LOWPASS_HZ),
    .SECOND_GAIN     (`PREAMP_SECOND_GAIN),
    .SECOND_LIMIT    (`PREAMP_SECOND_LIMIT),
    .SECOND_HIGHPASS (`PREAMP_SECOND_HIGHPASS_HZ),
    .SECOND_LOWPASS  (`PREAMP_SECOND_LOWPASS_HZ)
  ) front (
    .tick (tick),
    .in   (envelope),
    .out  (amplified)
  );

  biquad #(
    .STEP          (STEP),
    .GM_C_PER_UNIT (`BIQUAD_GM_C_PER_UNIT),
    .QUALITY       (`BIQUAD_QUALITY),
    .PEAK_GAIN     (`BIQUAD_PEAK_GAIN)
  ) filter (
    .tick     (tick),
    .in       (amplified + filter_noise),
    .code     (code),
    .bandpass (bandpass),
    .lowpass  (lowpass)
  );

  // The slicer is clocked only once cal_done is high, as through the and2 in the receiver.
  assign slice_clock = clk_slice && cal_done;

  slicer #(
    .STEP    (STEP),
    .GAIN    (`SLICER_GAIN),
    .POLE_HZ (`SLICER_POLE_HZ),
    .OFFSET  (`SLICER_OFFSET)
  ) decision (
    .tick    (tick),
    .clock   (slice_clock),
    .in      (bandpass),
    .bit_out (bit_out)
  );

  // RF SOURCE
  // The model is baseband: the 433 MHz carrier is replaced by its available power at the
  // pin, which the square-law detector turns into its envelope. Each 4 us subcarrier cycle
  // keys the carrier on for its first half.
  real burst_power;
  real burst_start = 1.0;  // s, set once cal_done has risen
  real since_start;

  always @(posedge tick) begin
    since_start = $realtime * 1e-9 - burst_start;
    if (since_start >= 0.0 && since_start < CYCLES * CYCLE_S &&
        since_start - CYCLE_S * $floor(since_start / CYCLE_S) < 0.5 * CYCLE_S)
      rf_power <= burst_power;
    else
      rf_power <= 0.0;
  end

  // NOISE
  // ngspice's devices are silent in transient, so this noise is an estimate from a .noise run:
  // the detector, preamp and biquad noise at the band-pass output, referred to the biquad input
  // at its centre and drawn here as white Gaussian samples from a fixed seed. A one-sided
  // density N gives samples of N / sqrt(2 STEP) rms.
  integer seed = 1;
  logic   noisy = 1'b0;
  real    noise_rms;

  function automatic real gaussian();
    real first, second;
    first  = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  always @(posedge tick)
    if (noisy) filter_noise <= noise_rms * gaussian();

  // SLICER EDGES
  // Each change of bit_out is written as two rows 1 ps apart, so a rising edge reads at the
  // change itself.
  integer edges_file = 0;

  always @(bit_out)
    if (edges_file != 0 && $realtime > 0.0)
      $fwrite(edges_file, "%.12e %0d\n%.12e %0d\n", $realtime * 1e-9 - 1e-12, !bit_out, $realtime * 1e-9, bit_out);

  // PEAKS DURING THE BURST, NOISE BEFORE IT
  real    envelope_peak = 0.0, amplified_peak = 0.0, bandpass_peak = 0.0;
  real    idle_square = 0.0;
  integer idle_count = 0;

  always @(posedge tick)
    if ($realtime * 1e-9 >= burst_start) begin
      if (envelope > envelope_peak) envelope_peak = envelope;
      if ($abs(amplified) > amplified_peak) amplified_peak = $abs(amplified);
      if ($abs(bandpass) > bandpass_peak) bandpass_peak = $abs(bandpass);
    end else if (cal_done) begin
      idle_square += bandpass ** 2;
      idle_count  += 1;
    end

  // SEQUENCE
  // +rf_dbm sets the burst level, and +quiet leaves the carrier off. +idle_us is the wait from
  // cal_done to the burst, 22 us as in burst_rf.sp unless given. +noise_seed turns the noise on.
  // +master_offset_shift (codes) and +slicer_offset_shift_mv are read by the master and the
  // slicer themselves and add to their compiled offsets.
  real   rf_dbm, idle_us, done_time;
  string edges_name;

  initial begin
    if ($test$plusargs("quiet")) burst_power = 0.0;
    else if ($value$plusargs("rf_dbm=%f", rf_dbm)) burst_power = 10.0 ** ((rf_dbm - 30.0) / 10.0);
    else $fatal(1, "neither +rf_dbm nor +quiet given");
    if (!$value$plusargs("idle_us=%f", idle_us)) idle_us = 22.0;
    if ($value$plusargs("noise_seed=%d", seed)) begin
      noisy = 1'b1;
      noise_rms = `NOISE_FILTER_INPUT / $sqrt(2.0 * STEP);
    end
    if (!$value$plusargs("edges=%s", edges_name)) $fatal(1, "no +edges file given");
    edges_file = $fopen(edges_name, "w");
    if (edges_file == 0) $fatal(1, "cannot write %s", edges_name);
    $fwrite(edges_file, "0 0\n");

    #(RELEASE_NS) rst_n = 1'b1;
    wait (cal_done);
    done_time = $realtime * 1e-9;
    burst_start = done_time + idle_us * 1e-6;
    #(idle_us * 1e3 + (CYCLES * CYCLE_S + TAIL_S) * 1e9);

    $fwrite(edges_file, "%.12e %0d\n", $realtime * 1e-9, bit_out);
    $fclose(edges_file);
    $display("model_cal_time_us = %.4f", done_time * 1e6 - RELEASE_NS * 1e-3);
    $display("model_code = %0d", code);
    $display("model_cal_done_us = %.6f", done_time * 1e6);
    $display("model_burst_start_us = %.6f", burst_start * 1e6);
    $display("model_envelope_peak_mv = %.6g", envelope_peak * 1e3);
    $display("model_preamp_peak_mv = %.6g", amplified_peak * 1e3);
    $display("model_bandpass_peak_mv = %.6g", bandpass_peak * 1e3);
    $display("model_idle_bandpass_rms_mv = %.6g", $sqrt(idle_square / idle_count) * 1e3);
    $finish;
  end

  initial begin
    #(RELEASE_NS + CAL_LIMIT_NS);
    if (!cal_done) $fatal(1, "cal_done did not rise within %0.0f us of reset release", CAL_LIMIT_NS * 1e-3);
  end

endmodule
