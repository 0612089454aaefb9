module pll_ctrl (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       mon,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       pin,
  output logic       en,
  output logic       rn,
  output logic       mon_en,
  output logic [2:0] band,
  output logic [2:0] m,
  output logic [2:0] trim,
  output logic       lock,
  output logic       lol
);
  logic [4:0] ratio;
  logic [2:0] override_band, search_band, state;
  logic override;
  logic [1:0] window;
  logic restart, selftest_start, lol_clear;
  logic [9:0] expected, count, measure_count;
  logic measure, measure_done, selftest_busy, selftest_done, selftest_pass, gap;
  logic searching, search_done, search_fail, detecting, detect_locked;
  logic live, live_sync, sticky, locked, cal_fail, drift_lost, drift_sticky;
  logic search_mon_en;

  regs registers (
    .clk(ref_clk), .rst_n, .addr, .wdata, .we, .rdata,
    .ratio, .override_band, .override, .trim, .window,
    .restart, .selftest_start, .lol_clear, .expected,
    .lock, .lol, .cal_fail, .selftest_done, .selftest_pass, .state, .count
  );

  sequencer control (
    .clk(ref_clk), .rst_n, .restart, .override,
    .search_done, .search_fail, .detect_locked, .live_lol(live_sync),
    .state, .bias_en, .pin, .en, .rn, .mon_en(search_mon_en),
    .searching, .detecting, .locked, .cal_fail, .drift_lost
  );

  band_search search (
    .clk(ref_clk), .rst_n, .active(searching), .ratio,
    .measure, .measure_done, .measure_count,
    .band(search_band), .done(search_done), .fail(search_fail)
  );

  monitor frequency (
    .ref_clk, .mon, .rst_n,
    .measure, .measure_done, .measure_count,
    .selftest_start, .window, .expected,
    .selftest_busy, .selftest_done, .selftest_pass, .count, .gap
  );

  lock_detect detector (
    .ref_clk, .fb, .rst_n, .enable(detecting), .locked(detect_locked)
  );

  watchdog guard (
    .ref_clk, .fb, .rst_n, .run(rn), .clear(lol_clear), .live, .sticky
  );

  synchronizer live_in (.clk(ref_clk), .rst_n, .d(live), .q(live_sync));

  // detector loss of lock, sticky
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      drift_sticky <= 1'b0;
    else if (drift_lost)
      drift_sticky <= 1'b1;
    else if (lol_clear)
      drift_sticky <= 1'b0;

  // registered outputs
  logic [2:0] band_q, m_q;
  logic mon_en_q;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band_q <= 3'd3;
      m_q <= 3'd7;
      mon_en_q <= 1'b0;
    end else begin
      band_q <= override ? override_band : search_band;
      m_q <= 3'(ratio[4:1] - 4'd1);
      mon_en_q <= search_mon_en || selftest_busy;
    end

  assign band = band_q;
  assign m = m_q;
  assign mon_en = mon_en_q;

  // lock and lol take the watchdog flags with no reference-clocked stage, so both move while the reference is stopped
  assign lock = locked && !live;
  assign lol = sticky || drift_sticky;
endmodule
