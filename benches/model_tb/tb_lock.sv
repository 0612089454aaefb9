`timescale 1ps/1fs
module tb_lock;
  import pll_params::*;

  localparam real REFERENCE_PERIOD_S = 1.0 / 75e6;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] RATIO = 3'd0;
  localparam logic [2:0] CLOSE = 3'd3;
  localparam logic [2:0] SEARCH = 3'd2;

  reg ref_in = 1'b0;
  reg rst_n;
  reg [2:0] addr = STATUS;
  reg [7:0] wdata = 8'd0;
  reg we = 1'b0;
  wire [7:0] rdata;
  wire bias_en, pin, en, rn, mon_en, lock, lol;
  wire [2:0] band, m, trim;
  wire clk_out, fb, mon;

  integer n;
  real release_s, stop_s, hold_s, trace_s;
  real lock_s = -1.0;
  real close_s = -1.0;
  real hold_low = 1e9;
  real hold_high = -1e9;
  integer searches_after_lock = 0;
  integer lock_losses = 0;
  reg [2:0] state_seen = 3'bxxx;

  pll_ctrl ctrl (.ref_clk(ref_in), .fb(fb), .mon(mon), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we),
                 .rdata(rdata), .bias_en(bias_en), .pin(pin), .en(en), .rn(rn), .mon_en(mon_en),
                 .band(band), .m(m), .trim(trim), .lock(lock), .lol(lol));

  pll_analog dut (.ref_in(ref_in), .bias_en(bias_en), .en(en), .rn(rn), .pin(pin), .mon_en(mon_en),
                  .band(band), .m(m), .trim(trim), .clk_out(clk_out), .fb(fb), .mon(mon));

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "tb_lock: +n missing");
    if (n < 8 || n > 16 || n % 2 != 0) $fatal(1, "tb_lock: N = %0d is not 8 to 16 and even", n);
    release_s = plusarg_real("release_us", 0.1) * 1e-6;
    stop_s = plusarg_real("stop_us", 20.0) * 1e-6;
    hold_s = plusarg_real("hold_us", 0.0) * 1e-6;
    trace_s = plusarg_real("trace_ns", 50.0) * 1e-9;
    $display("start n %0d", n);
  end

  always #(REFERENCE_PERIOD_S * 0.5e12) ref_in = ~ref_in;

  // reset asserted at time zero as an edge, released later, then the ratio written once
  initial begin
    rst_n = 1'b0;
    #(release_s * 1e12);
    @(negedge ref_in);
    rst_n = 1'b1;
    $display("release %.6e", $realtime * 1e-12);
    @(negedge ref_in);
    addr = RATIO;
    wdata = n;
    we = 1'b1;
    @(negedge ref_in);
    we = 1'b0;
    addr = STATUS;
  end

  // sequencer state from the status register
  always @(posedge ref_in) if (rst_n && addr == STATUS && rdata[7:5] !== state_seen) begin
    state_seen = rdata[7:5];
    $display("state %.6e %0d", $realtime * 1e-12, state_seen);
    if (state_seen == CLOSE && close_s < 0.0) begin
      close_s = $realtime * 1e-12;
      $display("close %.6e", close_s);
    end
    if (state_seen == SEARCH && lock_s >= 0.0) searches_after_lock = searches_after_lock + 1;
  end

  always @(posedge lock) begin
    if (lock_s < 0.0) begin
      lock_s = $realtime * 1e-12;
      $display("lock %.6e", lock_s);
      if (hold_s <= 0.0) finish();
    end
  end

  always @(negedge lock) if (lock_s >= 0.0) lock_losses = lock_losses + 1;

  // ring frequency over each trace interval, from the first to the last output edge in it
  real edge_first = -1.0;
  real edge_last = -1.0;
  integer edge_count = 0;
  always @(posedge clk_out) begin
    if (edge_first < 0.0) edge_first = $realtime * 1e-12;
    edge_last = $realtime * 1e-12;
    edge_count = edge_count + 1;
  end

  initial forever begin
    #(trace_s * 1e12);
    $display("trace %.6e %.6f %.6e %0d %0d", $realtime * 1e-12, dut.vctrl,
             edge_count > 1 ? (edge_count - 1) / (edge_last - edge_first) : 0.0,
             rst_n ? state_seen : 3'd0, band);
    edge_first = -1.0;
    edge_count = 0;
  end

  // Vctrl range while holding lock
  always @(dut.vctrl) if (lock_s >= 0.0) begin
    if (dut.vctrl < hold_low) hold_low = dut.vctrl;
    if (dut.vctrl > hold_high) hold_high = dut.vctrl;
  end

  initial begin
    #(stop_s * 1e12);
    if (lock_s < 0.0) $display("timeout %.6e", $realtime * 1e-12);
    finish();
  end

  always @(posedge ref_in) if (lock_s >= 0.0 && hold_s > 0.0 && $realtime * 1e-12 >= lock_s + hold_s) finish();

  task automatic finish();
    if (lock_s >= 0.0 && hold_s > 0.0)
      $display("hold %.6f %.6f %0d %0d %0d", hold_low, hold_high, searches_after_lock, lock_losses, lol);
    $display("done %.6e %0d", $realtime * 1e-12, band);
    $finish(0);
  endtask

endmodule
