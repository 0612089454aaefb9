`timescale 1ps/1fs
module tb_step;
  import pll_params::*;

  localparam real REFERENCE_PERIOD_S = 1.0 / 75e6;

  reg ref_in = 1'b0;
  reg en = 1'b0;
  reg rn = 1'b0;
  reg [2:0] band;
  reg [2:0] m;
  wire clk_out, fb, mon;
  real ref_delay_s, release_s, stop_s;
  integer n, band_code;

  pll_analog dut (.ref_in(ref_in), .bias_en(1'b1), .en(en), .rn(rn), .pin(1'b0), .mon_en(1'b1),
                  .band(band), .m(m), .trim(3'd4), .clk_out(clk_out), .fb(fb), .mon(mon));

  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "tb_step: +band missing");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "tb_step: +n missing");
    if (n < 8 || n > 16 || n % 2 != 0) $fatal(1, "tb_step: N = %0d is not 8 to 16 and even", n);
    ref_delay_s = plusarg_real("ref_delay_s", -1.0);
    release_s = plusarg_real("release_s", -1.0);
    stop_s = plusarg_real("stop_s", -1.0);
    if (ref_delay_s < 0.0 || release_s < 0.0 || stop_s <= 0.0) $fatal(1, "tb_step: +ref_delay_s, +release_s and +stop_s needed");
    band = band_code;
    m = n / 2 - 1;
    $display("start band %0d n %0d vctrl %.6f", band_code, n, dut.vctrl);
  end

  // enable and divider reset released together
  initial begin
    #(release_s * 1e12);
    en = 1'b1;
    rn = 1'b1;
  end

  initial begin
    #(ref_delay_s * 1e12);
    forever begin
      ref_in = 1'b1;
      #(REFERENCE_PERIOD_S * 0.5e12);
      ref_in = 1'b0;
      #(REFERENCE_PERIOD_S * 0.5e12);
    end
  end

  always @(posedge ref_in) $display("ref %.10e %.6f", $realtime * 1e-12, dut.vctrl);
  always @(posedge fb) $display("fb %.10e", $realtime * 1e-12);

  initial begin
    #(stop_s * 1e12);
    $display("done %.6e", $realtime * 1e-12);
    $finish(0);
  end

endmodule
