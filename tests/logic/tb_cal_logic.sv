// Self-checking testbench of cal_logic against a modelled comparator.
`timescale 1ns / 1ps

module tb_cal_logic;

  // CLOCKS AND PINS
  logic       clk_slice = 1'b0;
  logic       clk_sar = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       code_load = 1'b0;
  wire  [5:0] code;
  wire        cal_done, master_pd, det_rst, share, strobe, zero, store;

  real slice_half_ns = 250.0;
  real sar_half_ns = 5000.0;
  real sar_phase_ns = 0.0;
  bit  sar_running = 1'b0;

  always #(slice_half_ns) clk_slice = !clk_slice;

  initial forever begin
    wait (sar_running);
    #(sar_phase_ns);
    while (sar_running) begin
      clk_sar = 1'b1;
      #(sar_half_ns);
      clk_sar = 1'b0;
      #(sar_half_ns);
    end
  end

  cal_logic dut (
    .clk_slice, .clk_sar, .rst_n, .cmp, .code_in, .code_load,
    .code, .cal_done, .master_pd, .det_rst, .share, .strobe, .zero, .store
  );

  // COMPARATOR MODEL
  // cmp is decided on the strobe's rising edge from the code the DAC then carries, as the
  // StrongARM latch does, and held until the next strobe.
  int target = 32;

  always @(posedge strobe) cmp <= #20 (code > target);

  // MONITORS
  int  strobes, tracking_ticks, short_tracks, unknown_edges;
  int  settle_ticks, store_ticks, stores, bad_stores, zero_strobes;
  real release_time, done_time;
  bit  settled;

  always @(posedge clk_slice) begin
    if (rst_n && (^{code, cal_done, master_pd, det_rst, share, strobe, zero, store} === 1'bx)) unknown_edges++;
    if (!det_rst && !share && !cal_done) tracking_ticks++;
    if (rst_n && det_rst && stores == 0 && !settled) settle_ticks++;
    if (!det_rst) settled = 1'b1;
    if (store) store_ticks++;
  end

  // The detectors stay in reset from release through one clk_sar period and the seven reset ticks
  // of step 0, less one tick of synchroniser phase: 26 ticks at the least.

  // OFFSET STORAGE MONITOR
  // Step 0 must track for at least nine ticks with both detector pairs on the square, then
  // clamp the storage capacitors for two ticks with the holds shared, before any strobe.
  always @(posedge store) begin
    stores++;
    if (!zero || !share || det_rst || strobes != 0 || tracking_ticks < 9 || code !== 6'b100000) bad_stores++;
    tracking_ticks = 0;
  end

  always @(negedge store) begin
    if (store_ticks != 2 || !zero || !share) bad_stores++;
    store_ticks = 0;
  end

  always @(posedge strobe) begin
    strobes++;
    if (tracking_ticks < 9) short_tracks++;
    if (zero || stores != 1) zero_strobes++;
    tracking_ticks = 0;
  end

  always @(posedge cal_done) done_time = $realtime;

  // BOOKKEEPING
  int passed, failed;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic start(input real phase_ns, input real sar_period_ns, input int reset_ticks);
    sar_running = 1'b0;
    rst_n = 1'b0;
    #1000;
    strobes = 0;
    tracking_ticks = 0;
    short_tracks = 0;
    unknown_edges = 0;
    settle_ticks = 0;
    store_ticks = 0;
    stores = 0;
    bad_stores = 0;
    zero_strobes = 0;
    settled = 1'b0;
    done_time = 0.0;
    sar_half_ns = sar_period_ns / 2.0;
    sar_phase_ns = phase_ns;
    @(posedge clk_slice);
    sar_running = 1'b1;
    repeat (reset_ticks) @(posedge clk_slice);
    #3;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  function automatic real elapsed_us();
    return (done_time - release_time) / 1000.0;
  endfunction

  // SEARCH CASES
  task automatic search(input string name, input int answer, input real phase_ns, input real sar_period_ns);
    string detail;
    target = answer;
    start(phase_ns, sar_period_ns, 4);
    wait (cal_done === 1'b1 || $realtime - release_time > 150000.0);
    #2000;
    $sformat(detail, {"code %0d, want %0d; %0d strobes; %0d short tracks; cal_done after %0.1f us; %0d unknown; ",
                      "%0d settling ticks; %0d stores, %0d misplaced; %0d strobes out of sequence"},
             code, answer, strobes, short_tracks, elapsed_us(), unknown_edges, settle_ticks, stores, bad_stores,
             zero_strobes);
    check(name, code === answer[5:0] && strobes == 6 && short_tracks == 0 && cal_done === 1'b1 &&
          master_pd === 1'b1 && elapsed_us() <= 95.0 && unknown_edges == 0 && settle_ticks >= 26 &&
          stores == 1 && bad_stores == 0 && zero_strobes == 0 && zero === 1'b0 && store === 1'b0, detail);
  endtask

  // RESET CASE
  task automatic reset_outputs();
    string detail;
    rst_n = 1'b0;
    #2000;
    $sformat(detail, "code %b cal_done %b master_pd %b det_rst %b share %b strobe %b zero %b store %b",
             code, cal_done, master_pd, det_rst, share, strobe, zero, store);
    $display("unknown_outputs %0d", $countbits({code, cal_done, master_pd, det_rst, share, strobe, zero, store},
                                               1'bx, 1'bz));
    check("reset_known_outputs",
          !(^{code, cal_done, master_pd, det_rst, share, strobe, zero, store} === 1'bx) && code === 6'b100000 &&
          cal_done === 1'b0 && master_pd === 1'b0 && det_rst === 1'b1 && strobe === 1'b0 && zero === 1'b1 &&
          store === 1'b0, detail);
  endtask

  // CODE_LOAD CASES
  task automatic load_across_reset();
    string detail;
    target = 50;
    code_in = 6'd21;
    code_load = 1'b1;
    start(0.0, 10000.0, 4);
    #3000;
    code_load = 1'b0;
    code_in = 6'd0;
    #20000;
    $sformat(detail, "code %0d cal_done %b master_pd %b strobes %0d", code, cal_done, master_pd, strobes);
    check("load_across_reset", code === 6'd21 && cal_done === 1'b1 && master_pd === 1'b1 && strobes == 0, detail);
  endtask

  task automatic load_at_step(input string name, input int step, input real high_ns, input int stored);
    string detail;
    target = 50;
    code_in = stored[5:0];
    start(0.0, 10000.0, 4);
    wait (strobes == step);
    #1000;
    code_load = 1'b1;
    #(high_ns);
    code_load = 1'b0;
    code_in = 6'd62;
    #30000;
    $sformat(detail, "code %0d cal_done %b master_pd %b strobes %0d", code, cal_done, master_pd, strobes);
    check(name, code === stored[5:0] && cal_done === 1'b1 && master_pd === 1'b1 && strobes == step, detail);
  endtask

  task automatic load_after_done();
    string detail;
    target = 40;
    start(0.0, 10000.0, 4);
    wait (cal_done === 1'b1);
    #5000;
    code_in = 6'd13;
    code_load = 1'b1;
    #700;
    code_load = 1'b0;
    code_in = 6'd0;
    #10000;
    $sformat(detail, "code %0d cal_done %b master_pd %b", code, cal_done, master_pd);
    check("load_after_done", code === 6'd13 && cal_done === 1'b1 && master_pd === 1'b1, detail);
  endtask

  // CLOCK GATE CASE
  // After cal_done the search clock must stop, so no master control moves again.
  task automatic gate_after_done();
    int moves;
    target = 20;
    start(0.0, 10000.0, 4);
    wait (cal_done === 1'b1);
    #1000;
    moves = 0;
    fork
      begin : watch
        forever @(det_rst or share or strobe or zero or store or dut.search_clock) moves++;
      end
      #20000 disable watch;
    join
    check("gate_after_done", moves == 0, $sformatf("%0d moves after cal_done", moves));
  endtask

  // SEQUENCE
  int answers[8] = '{0, 31, 32, 63, 1, 62, 17, 45};

  initial begin
    reset_outputs();

    foreach (answers[i]) search($sformatf("search_%0d", answers[i]), answers[i], 130.0, 10000.0);

    for (int phase = 0; phase < 20; phase++)
      search($sformatf("sar_phase_%0d_ns", phase * 25), 37, phase * 25.0, 10000.0);
    search("sar_edge_aligned", 37, 0.0, 10000.0);
    for (int phase = 0; phase < 5; phase++) begin
      search($sformatf("sar_fast_1pct_phase_%0d", phase * 100), 26, phase * 100.0, 9900.0);
      search($sformatf("sar_slow_1pct_phase_%0d", phase * 100), 26, phase * 100.0, 10100.0);
    end

    load_across_reset();
    load_at_step("load_toggled_at_step_3", 3, 6000.0, 9);
    load_at_step("load_pulsed_one_tick", 2, 500.0, 9);
    load_at_step("load_released_with_pins", 4, 1000.0, 9);
    load_at_step("load_stored_code_kept_after_release", 3, 1000.0, 20);
    load_after_done();
    gate_after_done();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL timeout: the bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
