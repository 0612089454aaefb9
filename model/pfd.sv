`timescale 1ps/1fs
module pfd (
  input  wire ref_in,
  input  wire fb,
  input  wire en,
  output reg  up,
  output reg  dn
);
  import pll_params::*;

  real delay_s, reset_s;
  reg ref_late, fb_late;
  reg resetting;

  initial begin
    load_main();
    delay_s = value(0, "pfd_delay_s");
    reset_s = value(0, "pfd_reset_s");
    up = 1'b0;
    dn = 1'b0;
    ref_late = 1'b0;
    fb_late = 1'b0;
    resetting = 1'b0;
  end

  // input edge to flop output
  always @(ref_in) ref_late <= #(delay_s * 1e12) ref_in;
  always @(fb) fb_late <= #(delay_s * 1e12) fb;

  // an edge that arrives while the flops are held in reset is lost
  always @(posedge ref_late) if (en === 1'b1 && !resetting) up = 1'b1;
  always @(posedge fb_late) if (en === 1'b1 && !resetting) dn = 1'b1;

  // both high: the reset overlap, then both low
  always @(posedge up or posedge dn) begin : overlap
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      #(reset_s * 1e12);
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end
  end

  // enable low holds both flops in reset
  always @(en) if (en !== 1'b1) begin
    disable overlap;
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

endmodule
