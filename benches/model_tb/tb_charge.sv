`timescale 1ps/1fs
module tb_charge;
  import pll_params::*;

  localparam real REFERENCE_PERIOD_S = 1.0 / 75e6;

  reg ref_in = 1'b0;
  reg fb = 1'b0;
  reg en = 1'b0;
  wire up, dn;
  real vctrl, itune, vmid, current, conductance;
  real offset_s, charge, t_last, i_last;
  integer cycles;

  pfd pfd (.ref_in(ref_in), .fb(fb), .en(en), .up(up), .dn(dn));
  pump pump (.up(up), .dn(dn), .pin(1'b0), .ready(1'b1), .trim(3'd4), .vctrl(vctrl), .itune(itune),
             .vmid(vmid), .current(current), .conductance(conductance));

  // charge into a held Vctrl, integrated exactly over the piecewise-constant pump current
  always @(current) begin
    charge = charge + i_last * ($realtime * 1e-12 - t_last);
    t_last = $realtime * 1e-12;
    i_last = current;
  end

  initial begin
    offset_s = plusarg_real("offset_s", 0.0);
    vctrl = plusarg_real("vctrl", 0.9);
    itune = plusarg_real("itune", 47e-6);
    vmid = 0.9;
    charge = 0.0;
    t_last = 0.0;
    i_last = 0.0;
    #1000 en = 1'b1;
    for (cycles = 0; cycles < 3; cycles++) begin
      if (cycles == 2) begin
        charge = 0.0;
        t_last = $realtime * 1e-12;
      end
      fork
        begin
          #(3000.0 + (offset_s < 0.0 ? -offset_s : 0.0) * 1e12);
          ref_in = 1'b1;
        end
        begin
          #(3000.0 + (offset_s > 0.0 ? offset_s : 0.0) * 1e12);
          fb = 1'b1;
        end
      join
      #(REFERENCE_PERIOD_S * 0.5e12);
      ref_in = 1'b0;
      fb = 1'b0;
      #(REFERENCE_PERIOD_S * 0.5e12 - 3000.0 - (offset_s < 0.0 ? -offset_s : offset_s) * 1e12);
    end
    charge = charge + i_last * ($realtime * 1e-12 - t_last);
    $display("charge %.6e", charge);
    $display("done %.6e", $realtime * 1e-12);
    $finish(0);
  end

endmodule
