// Power-up tuning search of the biquad, with master sequencing, code override and clock gate.
module cal_logic (
  input  logic       clk_slice,   // 2 MHz, one tick
  input  logic       clk_sar,     // 100 kHz, one step
  input  logic       rst_n,
  input  logic       cmp,         // 1 when gm/C is too high
  input  logic [5:0] code_in,
  input  logic       code_load,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       master_pd,
  output logic       det_rst,
  output logic       share,
  output logic       strobe,
  output logic       zero,        // detectors read the square, offset stored
  output logic       store        // storage capacitors clamped
);

  localparam logic [4:0] TICK_TRACK  = 5'd7;
  localparam logic [4:0] TICK_SHARE  = 5'd16;
  localparam logic [4:0] TICK_STROBE = 5'd17;
  localparam logic [4:0] TICK_ACCEPT = 5'd18;
  localparam logic [4:0] TICK_LAST   = 5'd31;
  localparam logic [2:0] STEP_LAST   = 3'd6;

  // RESET SYNCHRONISER
  // Asserted at once, released on the second tick, so the search never starts on a runt edge.
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk_slice or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // CODE_LOAD SAMPLING
  // These registers stay on the free-running clock, because a load must be seen after the
  // gate has stopped the search clock. code_in is sampled on the same edge as code_load,
  // so pins released together with code_load leave the held code intact. One stage is used
  // because the sample has a whole 500 ns tick to settle before anything reads it.
  logic       load_sample;
  logic [5:0] code_in_sample;

  always_ff @(posedge clk_slice or negedge reset_sync_n)
    if (!reset_sync_n) begin
      load_sample    <= 1'b0;
      code_in_sample <= '0;
    end else begin
      load_sample    <= code_load;
      code_in_sample <= code_in;
    end

  // CLOCK GATE
  // The kit's latch-based gate opens while the search runs and while a load is pending.
  logic done, clock_enable, search_clock;

  assign clock_enable = !done || load_sample;

  sg13g2_lgcp_1 search_clock_gate (
    .GCLK (search_clock),
    .CLK  (clk_slice),
    .GATE (clock_enable)
  );

  // CLK_SAR SYNCHRONISER
  logic [2:0] sar_history;
  logic       sar_edge;

  always_ff @(posedge search_clock or negedge reset_sync_n)
    if (!reset_sync_n) sar_history <= '0;
    else               sar_history <= {sar_history[1:0], clk_sar};

  assign sar_edge = sar_history[1] && !sar_history[2];

  // STEP SEQUENCE
  // The first synchronised edge only arms the search, so the master settles for one whole
  // clk_sar period, however short the reset was, before step 0 stores its offset.
  logic       armed, started;
  logic [2:0] step;
  logic [4:0] tick;
  logic [5:0] code_register;
  logic       step_start, decide, stopping;

  assign step_start = sar_edge && !done && !load_sample && (started ? tick >= TICK_ACCEPT && step != STEP_LAST : armed);
  assign decide     = started && !done && !load_sample && step != 3'd0 && tick == TICK_STROBE;
  assign stopping   = done || load_sample || (decide && step == STEP_LAST);

  always_ff @(posedge search_clock or negedge reset_sync_n)
    if (!reset_sync_n) begin
      armed         <= 1'b0;
      started       <= 1'b0;
      step          <= 3'd0;
      tick          <= 5'd0;
      code_register <= 6'b100000;
      done          <= 1'b0;
    end else if (load_sample) begin
      code_register <= code_in_sample;
      done          <= 1'b1;
    end else if (!done) begin
      if (sar_edge) armed <= 1'b1;

      if (step_start) begin
        tick <= 5'd0;
        if (started) begin
          step                                   <= step + 3'd1;
          code_register[STEP_LAST - 3'd1 - step] <= 1'b1;
        end
        started <= 1'b1;
      end else if (started && tick != TICK_LAST) begin
        tick <= tick + 5'd1;
      end

      if (decide) begin
        if (cmp) code_register[STEP_LAST - step] <= 1'b0;
        if (step == STEP_LAST) done <= 1'b1;
      end
    end

  // MASTER CONTROLS
  // Registered, so the analog switches see no decoding glitches.
  logic [4:0] tick_next;

  assign tick_next = step_start ? 5'd0 : (started && tick != TICK_LAST) ? tick + 5'd1 : tick;

  always_ff @(posedge search_clock or negedge reset_sync_n)
    if (!reset_sync_n) begin
      det_rst <= 1'b1;
      share   <= 1'b0;
      strobe  <= 1'b0;
      zero    <= 1'b1;
      store   <= 1'b0;
    end else begin
      det_rst <= stopping || !started && !step_start || tick_next < TICK_TRACK;
      share   <= !stopping && (started || step_start) && tick_next >= TICK_SHARE;
      strobe  <= !stopping && started && !step_start && step != 3'd0 && tick_next == TICK_STROBE;
      zero    <= !stopping && (!started || step == 3'd0 && !step_start);
      store   <= !stopping && started && !step_start && step == 3'd0 &&
                 (tick_next == TICK_SHARE || tick_next == TICK_STROBE);
    end

  // OUTPUTS
  assign code      = code_load ? code_in : code_register;
  assign cal_done  = done;
  assign master_pd = done;

endmodule
