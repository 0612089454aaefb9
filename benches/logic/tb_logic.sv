`timescale 1ps/1fs
module tb_logic;
  localparam real REF_HALF_PS = 1.0e12 / 75.0e6 / 2.0;
  localparam real US = 1.0e6;

  localparam logic [2:0] RATIO = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] TRIM = 3'd2;
  localparam logic [2:0] WINDOW = 3'd3;
  localparam logic [2:0] CONTROL = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] COUNT_LOW = 3'd6;
  localparam logic [2:0] COUNT_HIGH = 3'd7;

  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  logic ref_in = 1'b0;
  logic ref_run = 1'b1;
  logic rst_n = 1'b1;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic we = 1'b0;

  wire [7:0] rdata;
  wire bias_en, pin, en, rn, mon_en, lock, lol, clk_out, fb, mon;
  wire [2:0] band, m, trim;

  pll_ctrl dut (
    .ref_clk(ref_in), .fb, .mon, .rst_n, .addr, .wdata, .we, .rdata,
    .bias_en, .pin, .en, .rn, .mon_en, .band, .m, .trim, .lock, .lol
  );

  pll_analog analog (
    .ref_in, .bias_en, .en, .rn, .pin, .mon_en, .band, .m, .trim, .clk_out, .fb, .mon
  );

  // reference and period count
  longint ticks = 0;
  longint max_ticks;
  real last_ref_rise = 0.0;

  initial forever begin
    #(REF_HALF_PS);
    if (ref_run) begin
      ref_in = 1'b1;
      last_ref_rise = $realtime;
    end
    #(REF_HALF_PS);
    ref_in = 1'b0;
    ticks++;
    if (ticks > max_ticks) begin
      $display("TIMEOUT after %0d reference periods", ticks);
      $finish;
    end
  end

  // watch lock and lol
  real release_time = 0.0;
  real lock_rise = -1.0;
  real lol_rise = -1.0;
  int lock_rises = 0;
  int lock_falls = 0;
  int writes = 0;

  always @(posedge lock) begin
    lock_rises++;
    lock_rise = $realtime;
  end
  always @(negedge lock) if (lock_rises > 0) lock_falls++;
  always @(posedge lol) lol_rise = $realtime;

  // results
  int failures = 0;
  string name;

  task automatic check(input bit ok, input string text);
    if (!ok) failures++;
    $display("CHECK %s %s: %s", ok ? "pass" : "fail", name, text);
  endtask

  task automatic figure(input string key, input real number);
    $display("FIGURE %s %0.6g", key, number);
  endtask

  function automatic real since(input real t);
    return ($realtime - t) / US;
  endfunction

  // register bus
  task automatic write_reg(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_in);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge ref_in);
    we = 1'b0;
    writes++;
  endtask

  task automatic read_reg(input logic [2:0] a, output logic [7:0] d);
    addr = a;
    #1000;
    d = rdata;
  endtask

  task automatic wait_us(input real t);
    #(t * US);
  endtask

  task automatic reset_chip();
    #1000;
    rst_n = 1'b0;
    #200000;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic wait_lock(input real limit_us, output bit seen);
    real start;
    start = $realtime;
    seen = 0;
    while (since(start) < limit_us && !seen) begin
      #10000;
      seen = lock === 1'b1;
    end
  endtask

  task automatic wait_state(input logic [2:0] wanted, input real limit_us, output bit seen);
    real start;
    start = $realtime;
    seen = 0;
    while (since(start) < limit_us && !seen) begin
      #10000;
      seen = dut.state === wanted;
    end
  endtask

  // output frequency
  int out_edges = 0;
  always @(posedge clk_out) out_edges++;

  task automatic check_frequency(input int n);
    int first;
    first = out_edges;
    #(400 * REF_HALF_PS);
    figure($sformatf("out_edges_over_200_n%0d", n), out_edges - first);
    check(out_edges - first >= 200 * n - n && out_edges - first <= 200 * n + n,
          $sformatf("clk_out counts %0d edges over 200 reference periods, expected %0d within %0d",
                    out_edges - first, 200 * n, n));
  endtask

  task automatic read_status(output logic [7:0] s);
    read_reg(STATUS, s);
  endtask

  // self-test
  task automatic self_test(input logic [1:0] code, input int expected, output int count, output bit done,
                           output bit pass);
    logic [7:0] low, high, s;
    real start;
    write_reg(WINDOW, {6'd0, code});
    write_reg(COUNT_LOW, expected[7:0]);
    write_reg(COUNT_HIGH, {6'd0, expected[9:8]});
    write_reg(CONTROL, 8'b010);
    start = $realtime;
    done = 0;
    while (!done && since(start) < 2.0 * (64 << code) / 75.0 + 1.0) begin
      #20000;
      read_status(s);
      done = s[3];
    end
    read_status(s);
    pass = s[4];
    read_reg(COUNT_LOW, low);
    read_reg(COUNT_HIGH, high);
    count = {high[1:0], low};
  endtask

  // cold start to lock
  task automatic lock_case(input int n, input int band_low, input int band_high, input bit with_selftest);
    bit seen, done, pass;
    int count;
    logic [7:0] s, b;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    wait_lock(20.0, seen);
    check(seen, $sformatf("locks within 20 us of reset release at N = %0d", n));
    if (!seen) return;
    figure("lock_time_us", (lock_rise - release_time) / US);
    figure("band", band);
    check(band >= band_low && band <= band_high,
          $sformatf("band %0d is within the searched bands %0d to %0d", band, band_low, band_high));
    read_status(s);
    check(s[2] == 1'b0 && s[1] == 1'b0 && s[7:5] == LOCKED, $sformatf("status %08b after lock", s));
    check(m == 3'(n / 2 - 1), $sformatf("m = %0d for N = %0d", m, n));

    wait_us(0.5);
    check_frequency(n);
    if (!with_selftest) return;

    self_test(2'd2, 16 * n, count, done, pass);
    figure("selftest_count", count);
    figure("monitor_error_counts", count > 16 * n ? count - 16 * n : 16 * n - count);
    check(done && pass, $sformatf("self-test over 256 periods reads %0d against %0d and passes", count, 16 * n));

    self_test(2'd0, 4 * n + 2, count, done, pass);
    check(done && !pass, $sformatf("self-test over 64 periods against a wrong count %0d fails (read %0d)", 4 * n + 2, count));

    if (n == 16) begin
      self_test(2'd3, 512, count, done, pass);
      check(done && pass && count >= 511 && count <= 513,
            $sformatf("self-test over 512 periods reads %0d and passes", count));
    end

    check(lock_falls == 0 && lock === 1'b1, $sformatf("lock held through the self-tests (%0d drops)", lock_falls));
  endtask

  // a search that cannot reach the target
  task automatic calibration_case(input int n);
    bit seen;
    logic [7:0] s;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    wait_state(FAIL, 30.0, seen);
    read_status(s);
    figure("band", band);
    check(seen && s[2], $sformatf("CAL_FAIL set (status %08b)", s));
    wait_us(2.0);
    check(lock_rises == 0, $sformatf("lock never declared (%0d rises)", lock_rises));
    figure("calfail_flagged", seen && s[2] && lock_rises == 0);
  endtask

  // a forced band that cannot reach the target
  task automatic override_case(input int n, input int forced);
    bit seen;
    logic [7:0] s;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    write_reg(BAND, 8'h08 | forced[7:0]);
    wait_state(FAIL, 30.0, seen);
    read_status(s);
    check(band == forced[2:0], $sformatf("band %0d is the forced band %0d", band, forced));
    check(lock_rises == 0, $sformatf("lock never declared with band %0d forced (%0d rises)", forced, lock_rises));
    check(seen && s[2], $sformatf("three lock timeouts set CAL_FAIL (status %08b)", s));
  endtask

  // reference stop and return
  task automatic stop_reference(input real stop_us, output bit relocked);
    bit seen;
    logic [7:0] s;
    real stop_time, back_time, flagged;
    int writes_before, rises_before;
    relocked = 0;
    @(negedge ref_in);
    ref_run = 1'b0;
    stop_time = last_ref_rise;
    wait_us(0.5 * stop_us);
    read_status(s);
    check(lol === 1'b1 && lock === 1'b0 && s[1] && !s[0],
          $sformatf("%.1f us into a %.1f us stop lol = %b, lock = %b, status %08b", since(stop_time), stop_us, lol, lock, s));
    wait_us(stop_us - since(stop_time));
    flagged = lol_rise > stop_time ? (lol_rise - stop_time) / US : since(stop_time);
    figure("lol_flag_us", flagged);
    check(lol_rise > stop_time && flagged < 2.0, $sformatf("lol %.3f us after the last reference edge", flagged));

    writes_before = writes;
    rises_before = lock_rises;
    ref_run = 1'b1;
    @(posedge ref_in);
    back_time = $realtime;
    wait_lock(16.0, seen);
    check(seen && writes == writes_before,
          $sformatf("locks again within 16 us of the reference's return after %.1f us, with no register write", stop_us));
    if (!seen) return;
    figure("relock_us", (lock_rise - back_time) / US);
    wait_us(2.0);
    read_status(s);
    check(lock === 1'b1 && lock_rises == rises_before + 1,
          $sformatf("lock held 2 us after relocking (%0d rises)", lock_rises - rises_before));
    check(s[1] && lol === 1'b1, $sformatf("sticky lol still set after relocking (status %08b)", s));
    relocked = 1;
  endtask

  task automatic clear_lol();
    logic [7:0] s;
    write_reg(CONTROL, 8'b100);
    wait_us(0.3);
    read_status(s);
    check(!s[1] && lol === 1'b0 && lock === 1'b1, $sformatf("lol cleared by the register write (status %08b)", s));
  endtask

  task automatic stop_case(input int n);
    bit seen;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    wait_lock(20.0, seen);
    check(seen, "locks before the reference stops");
    if (!seen) return;
    wait_us(0.5);
    stop_reference(1.0, seen);
    if (!seen) return;
    clear_lol();
    stop_reference(5.0, seen);
    if (!seen) return;
    clear_lol();
  endtask

  // slow band forced while locked
  task automatic drift_case(input int n, input int forced);
    bit seen;
    logic [7:0] s;
    real change;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    wait_lock(20.0, seen);
    check(seen, $sformatf("locks at N = %0d", n));
    if (!seen) return;
    wait_us(0.5);
    write_reg(BAND, 8'h08 | forced[7:0]);
    change = $realtime;
    wait_us(1.0);
    read_status(s);
    check(lock === 1'b0 && s[1] && lol === 1'b1 && dut.live === 1'b0,
          $sformatf("the detector drops lock and sets lol with band %0d forced (status %08b)", forced, s));
    write_reg(BAND, 8'h00);
    wait_lock(16.0, seen);
    check(seen, "locks again once the override is cleared");
    if (!seen) return;
    figure("relock_drift_us", (lock_rise - change) / US);
    wait_us(0.5);
    check_frequency(n);
    clear_lol();
  endtask

  // reference stop during the search
  int gaps = 0;
`ifndef GATE_NETLIST
  // the gate netlist keeps no name for the monitor's gap flag, and runs only the register case
  always @(negedge ref_in) if (dut.frequency.gap === 1'b1) gaps++;
`endif

  task automatic search_stop_case(input int n, input real stop_us, input int band_low, input int band_high);
    bit seen;
    logic [7:0] s;
    reset_chip();
    write_reg(RATIO, n[7:0]);
    wait_state(SEARCH, 5.0, seen);
    check(seen, "the search starts");
    if (!seen) return;
    repeat (30) @(posedge ref_in);
    @(negedge ref_in);
    ref_run = 1'b0;
    wait_us(stop_us);
    ref_run = 1'b1;
    gaps = 0;
    repeat (4) @(posedge ref_in);
    check(gaps > 0, $sformatf("the monitor sees the pause (%0d gap periods)", gaps));
    wait_lock(20.0, seen);
    check(seen, "locks after a reference stop inside the first search window");
    if (!seen) return;
    read_status(s);
    figure("band", band);
    check(band >= band_low && band <= band_high && !s[2],
          $sformatf("band %0d is within the searched bands %0d to %0d (status %08b)", band, band_low, band_high, s));
    wait_us(1.0);
    check_frequency(n);
  endtask

  // reset and registers
  int unknown = 0;

  task automatic count_unknown(input string when);
    logic [7:0] d;
    logic [27:0] outputs;
    outputs = {bias_en, pin, en, rn, mon_en, band, m, trim, lock, lol, rdata};
    for (int i = 0; i < 28; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    for (int a = 0; a < 8; a++) begin
      read_reg(a[2:0], d);
      for (int i = 0; i < 8; i++)
        if (d[i] === 1'bx || d[i] === 1'bz) unknown++;
    end
    $display("NOTE %s: %0d unknown output bits so far", when, unknown);
  endtask

  task automatic register_case();
    logic [7:0] d;
    logic [7:0] reset_values [0:7];
    #1000;
    rst_n = 1'b0;
    #100000;
    count_unknown("in reset");
    rst_n = 1'b1;
    release_time = $realtime;
    repeat (2) @(posedge ref_in);
    count_unknown("two periods after release");
    repeat (200) @(posedge ref_in);
    count_unknown("200 periods after release");
    figure("reset_unknown_outputs", unknown);
    check(unknown == 0, $sformatf("%0d unknown output bits after reset", unknown));

    reset_values = '{8'd16, 8'd0, 8'd4, 8'd2, 8'd0, 8'd0, 8'd0, 8'd0};
    foreach (reset_values[a])
      if (a != STATUS) begin
        read_reg(a[2:0], d);
        check(d === reset_values[a], $sformatf("address %0d reads %0d after reset, expected %0d", a, d, reset_values[a]));
      end
    check(m === 3'd7 && trim === 3'd4, $sformatf("m = %0d, trim = %0d after reset", m, trim));

    for (int n = 8; n <= 16; n += 2) begin
      write_reg(RATIO, n[7:0]);
      read_reg(RATIO, d);
      @(posedge ref_in);
      #1000;
      check(d == n && m == 3'(n / 2 - 1), $sformatf("ratio reads %0d after writing %0d, m = %0d", d, n, m));
    end
    for (int code = 0; code < 16; code += 5) begin
      write_reg(BAND, code[7:0]);
      read_reg(BAND, d);
      @(posedge ref_in);
      #1000;
      check(d == code && (code < 8 || band == code[2:0]),
            $sformatf("band reads %0d after writing %0d, band pins %0d", d, code, band));
    end
    write_reg(BAND, 8'hf0);
    read_reg(BAND, d);
    check(d == 0, $sformatf("band keeps only four bits, reads %0d after writing 0xf0", d));
    for (int code = 0; code < 8; code++) begin
      write_reg(TRIM, code[7:0]);
      read_reg(TRIM, d);
      check(d == code && trim == code[2:0], $sformatf("trim reads %0d after writing %0d, pins %0d", d, code, trim));
    end
    for (int code = 3; code >= 0; code--) begin
      write_reg(WINDOW, code[7:0]);
      read_reg(WINDOW, d);
      check(d == code, $sformatf("window reads %0d after writing %0d", d, code));
    end
    write_reg(CONTROL, 8'b000);
    read_reg(CONTROL, d);
    check(d == 0, $sformatf("control reads %0d", d));
    read_reg(STATUS, d);
    write_reg(STATUS, 8'hff);
    read_reg(STATUS, d);
    check(d[3:0] == 4'b0000, $sformatf("status ignores a write, reads %08b", d));

    // restart strobe
    write_reg(BAND, 8'h00);
    write_reg(CONTROL, 8'b001);
    @(posedge ref_in);
    #1000;
    check(bias_en === 1'b0 && dut.state === 3'd0, $sformatf("restart clears bias_en (%b), state %0d", bias_en, dut.state));
    repeat (3) @(posedge ref_in);
    check(bias_en === 1'b1 && pin === 1'b1 && rn === 1'b0, "restart runs BIAS again");
  endtask

  initial begin
    string which;
    int n, band_low, band_high, forced, stop_ns, with_selftest;
    real stop_us;
    if (!$value$plusargs("case=%s", which)) $fatal(1, "tb_logic: +case=<name> not given");
    if (!$value$plusargs("n=%d", n)) n = 16;
    if (!$value$plusargs("band_low=%d", band_low)) band_low = 0;
    if (!$value$plusargs("band_high=%d", band_high)) band_high = 7;
    if (!$value$plusargs("forced=%d", forced)) forced = 0;
    if (!$value$plusargs("selftest=%d", with_selftest)) with_selftest = 1;
    if (!$value$plusargs("stop_ns=%d", stop_ns)) stop_ns = 0;
    stop_us = stop_ns / 1000.0;
    if (!$value$plusargs("max_periods=%d", max_ticks)) max_ticks = 4000;
    name = which;
    if (which == "lock") lock_case(n, band_low, band_high, with_selftest != 0);
    else if (which == "calibration") calibration_case(n);
    else if (which == "override") override_case(n, forced);
    else if (which == "stop") stop_case(n);
    else if (which == "drift") drift_case(n, forced);
    else if (which == "stop_search") search_stop_case(n, stop_us, band_low, band_high);
    else if (which == "registers") register_case();
    else $fatal(1, "tb_logic: unknown case %s", which);
    $display("END %s failures %0d", which, failures);
    $finish;
  end
endmodule
