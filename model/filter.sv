`timescale 1ps/1fs
module filter (
  input  real current,
  input  real conductance,
  input  wire pin,
  output real vctrl,
  output real vz
);
  import pll_params::*;

  // refresh steps
  localparam real ACTIVE_STEP_S = 100e-12;
  localparam real HOLD_STEP_S = 1e-9;
  localparam real SETTLED_V = 3e-5;

  real rz, cz, ci, total, series, tau;
  real v, z, i_now, g_now, t_state, step_ps;

  initial begin
    load_main();
    rz = value(0, "filter_rz_ohm");
    cz = value(0, "filter_cz_f");
    ci = value(0, "filter_ci_f");
    total = ci + cz;
    series = ci * cz / total;
    tau = rz * series;
    v = plusarg_real("vctrl0", 0.0);
    z = v;
    i_now = 0.0;
    g_now = 0.0;
    t_state = 0.0;
    step_ps = 0.0;
    vctrl = v;
    vz = z;
  end

  // current source alone, exact
  task automatic source(input real dt);
    real charge, difference, final_difference;
    charge = ci * v + cz * z + i_now * dt;
    final_difference = i_now * rz * cz / total;
    difference = final_difference + (v - z - final_difference) * $exp(-dt / tau);
    v = (charge + cz * difference) / total;
    z = (charge - ci * difference) / total;
  endtask

  // with the buffer's conductance, exact through both eigenvalues
  task automatic source_and_load(input real dt);
    real a11, a12, a21, a22, trace, determinant, root, slow, fast, e_slow, e_fast, k, target, y1, y2;
    a11 = -(g_now + 1.0 / rz) / ci;
    a12 = 1.0 / (rz * ci);
    a21 = 1.0 / (rz * cz);
    a22 = -1.0 / (rz * cz);
    trace = a11 + a22;
    determinant = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace - 4.0 * determinant);
    slow = 0.5 * (trace + root);
    fast = 0.5 * (trace - root);
    e_slow = $exp(slow * dt);
    e_fast = $exp(fast * dt);
    k = 1.0 / (slow - fast);
    target = i_now / g_now;
    y1 = v - target;
    y2 = z - target;
    v = target + k * ((e_slow * (a11 - fast) - e_fast * (a11 - slow)) * y1 + a12 * (e_slow - e_fast) * y2);
    z = target + k * (a21 * (e_slow - e_fast) * y1 + (e_slow * (a22 - fast) - e_fast * (a22 - slow)) * y2);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b) < SETTLED_V && (b - a) < SETTLED_V;
  endfunction

  task automatic advance();
    real now, dt;
    now = $realtime * 1e-12;
    dt = now - t_state;
    t_state = now;
    if (dt > 0.0) begin
      if (g_now > 0.0) source_and_load(dt);
      else source(dt);
    end
    if (g_now > 0.0) step_ps = (near(v, i_now / g_now) && near(z, i_now / g_now)) ? 0.0 : HOLD_STEP_S * 1e12;
    else if (i_now != 0.0) step_ps = (pin === 1'b1 ? HOLD_STEP_S : ACTIVE_STEP_S) * 1e12;
    else step_ps = near(v, z) ? 0.0 : tau / 8.0 * 1e12;
    vctrl = v;
    vz = z;
  endtask

  always @(current or conductance) begin
    advance();
    i_now = current;
    g_now = conductance;
    advance();
    disable refresh;
  end

  always begin : refresh
    if (step_ps > 0.0) begin
      #(step_ps);
      advance();
    end
    else @(current or conductance);
  end

endmodule
