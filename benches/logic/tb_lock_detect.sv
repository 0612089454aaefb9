`timescale 1ps/1fs
module tb_lock_detect;
  localparam real REF_HALF_PS = 1.0e12 / 75.0e6 / 2.0;
  localparam int PERIODS = 1000;

  logic ref_clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  wire locked;
  real error = 0.0;
  int rises = 0;
  int falls = 0;
  int failures = 0;

  lock_detect dut (.ref_clk, .fb, .rst_n, .enable, .locked);

  always #(REF_HALF_PS) ref_clk = ~ref_clk;

  initial begin
    #3000;
    forever #(REF_HALF_PS / (1.0 + error)) fb = ~fb;
  end

  always @(posedge locked) rises++;
  always @(negedge locked) if (rises > 0) falls++;

  task automatic check(input bit ok, input string text);
    if (!ok) failures++;
    $display("CHECK %s lock_detect: %s", ok ? "pass" : "fail", text);
  endtask

  // fb at a steady frequency error for 1000 reference periods
  task automatic hold(input real value);
    enable = 1'b0;
    error = value;
    #(20 * 2 * REF_HALF_PS);
    rises = 0;
    falls = 0;
    enable = 1'b1;
    #(PERIODS * 2 * REF_HALF_PS);
  endtask

  initial begin
    #100000 rst_n = 1'b1;
    for (int sign = -1; sign <= 1; sign += 2) begin
      hold(0.002 * sign);
      check(rises == 1 && falls == 0 && locked, $sformatf("%+.1f %% error: locks and holds (%0d rises, %0d drops)", 0.2 * sign, rises, falls));
      hold(0.01 * sign);
      check(rises == 0 || falls > 0, $sformatf("%+.1f %% error: lock is not held (%0d rises, %0d drops)", 1.0 * sign, rises, falls));
      hold(0.025 * sign);
      check(rises == 0, $sformatf("%+.1f %% error: never locks (%0d rises)", 2.5 * sign, rises));
      hold(0.06 * sign);
      check(rises == 0, $sformatf("%+.1f %% error: never locks (%0d rises)", 6.0 * sign, rises));
    end
    hold(0.0);
    check(rises == 1 && falls == 0 && locked, $sformatf("no error: locks and holds (%0d rises, %0d drops)", rises, falls));
    $display("END lock_detect failures %0d", failures);
    $finish;
  end
endmodule
