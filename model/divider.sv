`timescale 1ps/1fs
module divider (
  input  wire       ring,
  input  wire       rn,
  input  wire [2:0] m,
  output reg        fb
);
  import pll_params::*;

  real delay_s;
  reg half;
  reg run;
  reg [2:0] state;
  reg last;

  initial begin
    load_main();
    delay_s = value(0, "div_delay_s");
    half = 1'b0;
    fb = 1'b0;
  end

  // TSPC divide-by-2, free running
  always @(posedge ring) half <= ~half;

  // reset release retimed to half, so every bit leaves reset on the same edge
  always @(posedge half or negedge rn)
    if (rn !== 1'b1) run <= 1'b0;
    else run <= 1'b1;

  // down counter from m, reset to state one, so fb rises on the first edge after run
  always @(posedge half or negedge run)
    if (run !== 1'b1) begin
      state <= 3'd1;
      last <= 1'b0;
    end
    else begin
      last <= (state == 3'd1);
      state <= (state == 3'd0) ? m : state - 3'd1;
    end

  always @(last) fb <= #(delay_s * 1e12) last;

endmodule
