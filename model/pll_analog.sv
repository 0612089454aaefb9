`timescale 1ps/1fs
module pll_analog (
  input  wire       ref_in, bias_en, en, rn, pin, mon_en,
  input  wire [2:0] band, m, trim,
  output wire       clk_out, fb, mon
);

  real vctrl, vz, vmid, itune, current, conductance;
  wire ready, up, dn, ring;

  bias bias (.bias_en(bias_en), .ready(ready), .vmid(vmid));
  pfd pfd (.ref_in(ref_in), .fb(fb), .en(en), .up(up), .dn(dn));
  pump pump (.up(up), .dn(dn), .pin(pin), .ready(ready), .trim(trim), .vctrl(vctrl), .itune(itune),
             .vmid(vmid), .current(current), .conductance(conductance));
  filter filter (.current(current), .conductance(conductance), .pin(pin), .vctrl(vctrl), .vz(vz));
  vco vco (.ready(ready), .band(band), .vctrl(vctrl), .itune(itune), .ring(ring));
  divider divider (.ring(ring), .rn(rn), .m(m), .fb(fb));
  prescaler prescaler (.ring(ring), .mon_en(mon_en), .mon(mon));
  outbuf outbuf (.ring(ring), .clk_out(clk_out));

endmodule
