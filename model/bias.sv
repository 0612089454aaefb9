`timescale 1ps/1fs
module bias (
  input  wire bias_en,
  output reg  ready,
  output real vmid
);
  import pll_params::*;

  real start_s;

  // a bias enabled at time zero counts as settled, as at a transistor bench's operating point
  initial begin
    load_main();
    start_s = value(0, "bias_start_s");
    vmid = value(0, "vmid_v");
    ready = (bias_en === 1'b1);
  end

  always begin : start_up
    @(posedge bias_en);
    if (bias_en === 1'b1 && !ready) begin
      #(start_s * 1e12);
      ready = 1'b1;
    end
  end

  // disabled, the currents stop at once and a start-up under way begins again
  always @(bias_en) if (bias_en !== 1'b1) begin
    ready = 1'b0;
    disable start_up;
  end

endmodule
