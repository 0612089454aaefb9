`timescale 1ps/1fs
module pump (
  input  wire       up,
  input  wire       dn,
  input  wire       pin,
  input  wire       ready,
  input  wire [2:0] trim,
  input  real       vctrl,
  input  real       itune,
  input  real       vmid,
  output real       current,
  output real       conductance
);
  import pll_params::*;

  localparam int POINTS = 64;

  int points;
  real grid [0:POINTS-1];
  real up_ratio [0:POINTS-1];
  real dn_ratio [0:POINTS-1];
  real trim_ratio [0:7];
  real pin_r, pin_i, vmin, vmax;
  bit loaded = 0;

  initial begin
    load_main();
    points = int'(value(0, "pump_points"));
    if (points < 2 || points > POINTS) $fatal(1, "pump: pump_points %0d out of range", points);
    for (int k = 0; k < points; k++) begin
      grid[k] = value(0, key("pump_v", k));
      up_ratio[k] = value(0, key("pump_up", k));
      dn_ratio[k] = value(0, key("pump_dn", k));
      if (k > 0 && grid[k] <= grid[k-1]) $fatal(1, "pump: pump_v not ascending at %0d", k);
    end
    for (int code = 0; code < 8; code++) trim_ratio[code] = value(0, key("pump_trim", code));
    vmin = value(0, "pump_vmin");
    vmax = value(0, "pump_vmax");
    pin_r = value(0, "pin_r_ohm");
    pin_i = value(0, "pin_i_a");
    loaded = 1;
    evaluate();
  end

  // table lookup, none past the output range
  function automatic real lookup(input bit down, input real v);
    int k;
    real a, b, w;
    if (!down && v >= vmax) return 0.0;
    if (down && v <= vmin) return 0.0;
    if (v <= grid[0]) return down ? dn_ratio[0] : up_ratio[0];
    if (v >= grid[points-1]) return down ? dn_ratio[points-1] : up_ratio[points-1];
    k = 0;
    while (grid[k+1] < v) k++;
    w = (v - grid[k]) / (grid[k+1] - grid[k]);
    a = down ? dn_ratio[k] : up_ratio[k];
    b = down ? dn_ratio[k+1] : up_ratio[k+1];
    return a + w * (b - a);
  endfunction

  // I_UP and I_DN scale with itune; the buffer drives Vctrl to vmid through its switch, slew-limited
  // the output is a Norton pair: current into Vctrl is current - conductance * Vctrl
  task automatic evaluate();
    real unit, drive, load, ideal;
    if (!loaded) return;
    drive = 0.0;
    load = 0.0;
    if (ready === 1'b1) begin
      unit = itune * trim_ratio[trim];
      if (up === 1'b1) drive = drive + unit * lookup(0, vctrl);
      if (dn === 1'b1) drive = drive - unit * lookup(1, vctrl);
      if (pin === 1'b1) begin
        ideal = (vmid - vctrl) / pin_r;
        if (ideal > pin_i || ideal < -pin_i) drive = drive + clamp(ideal, pin_i);
        else begin
          drive = drive + vmid / pin_r;
          load = 1.0 / pin_r;
        end
      end
    end
    current = drive;
    conductance = load;
  endtask

  function automatic real clamp(input real x, input real limit);
    if (x > limit) return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  always @(up or dn or pin or ready or trim or vctrl or itune or vmid) evaluate();

endmodule
