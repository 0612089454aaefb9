`timescale 1ps/1fs
module prescaler (
  input  wire ring,
  input  wire mon_en,
  output reg  mon
);
  import pll_params::*;

  real delay_s;
  reg [3:0] count;
  reg out;

  initial begin
    load_main();
    delay_s = value(0, "prescaler_delay_s");
    mon = 1'b0;
    out = 1'b0;
  end

  // four divide-by-2 stages; disabled, every stage is parked, so the first ring edge after enable raises the output
  always @(posedge ring or negedge mon_en)
    if (mon_en !== 1'b1) begin
      count <= 4'd0;
      out <= 1'b0;
    end
    else begin
      count <= count + 4'd1;
      if (count[2:0] == 3'd0) out <= ~out;
    end

  always @(out) mon <= #(delay_s * 1e12) out;

endmodule
