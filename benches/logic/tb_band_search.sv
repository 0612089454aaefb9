`timescale 1ps/1fs
module tb_band_search;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic active = 1'b0;
  logic measure_done = 1'b0;
  logic [4:0] ratio = 5'd16;
  logic [9:0] measure_count = '0;
  wire measure, done, fail;
  wire [2:0] band;
  int counts [0:7];

  band_search dut (.clk, .rst_n, .active, .ratio, .measure, .measure_done, .measure_count, .band, .done, .fail);

  always #5000 clk = ~clk;

  // stand-in monitor: the count of the band on the pins, a few periods later
  always @(posedge clk) begin
    measure_done <= 1'b0;
    if (measure) begin
      repeat (3) @(posedge clk);
      measure_count <= 10'(counts[band]);
      measure_done <= 1'b1;
    end
  end

  function automatic int distance(input int count, input int target);
    return count > target ? count - target : target - count;
  endfunction

  // geometric band tables with random step and offset, against the search's rule
  initial begin
    int seed, tables, failures, flagged, best, target, error;
    real first, step;
    bit beyond, expect_fail;
    seed = 7;
    failures = 0;
    flagged = 0;
    if (!$value$plusargs("tables=%d", tables)) tables = 2000;
    #20000 rst_n = 1'b1;
    for (int t = 0; t < tables; t++) begin
      ratio = 5'(8 + 2 * ($urandom(seed) % 5));
      target = 4 * ratio;
      first = 20.0 + ($urandom(seed) % 1000) / 1000.0 * 150.0;
      step = 0.72 + ($urandom(seed) % 1000) / 1000.0 * 0.2;
      for (int b = 0; b < 8; b++)
        counts[b] = $rtoi(first * step ** b + 0.5);
      // the slowest band at or over the target (band 0 when none is), kept while within a fifth over it,
      // else the next slower band where it is strictly closer
      best = 0;
      for (int b = 1; b < 8; b++)
        if (counts[b] >= target)
          best = b;
      if (best < 7 && !(counts[best] >= target && 5 * (counts[best] - target) <= target)
          && distance(counts[best + 1], target) < distance(counts[best], target))
        best = best + 1;

      @(posedge clk) active = 1'b1;
      wait (done);
      @(posedge clk);
      error = distance(counts[band], target);
      beyond = (band == 0 && counts[0] < target) || (band == 7 && counts[7] > target);
      expect_fail = beyond && 20 * error > 3 * target;
      flagged += fail;
      if (band != best || fail != expect_fail) begin
        failures++;
        $display("CHECK fail band_search: target %0d, counts %0d %0d %0d %0d %0d %0d %0d %0d, band %0d (expected %0d), fail %b",
                 target, counts[0], counts[1], counts[2], counts[3], counts[4], counts[5], counts[6], counts[7],
                 band, best, fail);
      end
      active = 1'b0;
      @(posedge clk);
    end
    $display("FIGURE search_tables %0d", tables);
    $display("FIGURE search_tables_flagged %0d", flagged);
    if (failures == 0)
      $display("CHECK pass band_search: the rule's band and the end-band flag on all %0d tables", tables);
    $display("END band_search failures %0d", failures);
    $finish;
  end
endmodule
