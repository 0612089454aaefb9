`timescale 1ps/1fs
module outbuf (
  input  wire ring,
  output wire clk_out
);

  // the buffer's delay is not in the parameter set and no model output is timed against clk_out
  assign clk_out = ring;

endmodule
