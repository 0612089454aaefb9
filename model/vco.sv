`timescale 1ps/1fs
module vco (
  input  wire       ready,
  input  wire [2:0] band,
  input  real       vctrl,
  output real       itune,
  output reg        ring
);
  import pll_params::*;

  localparam int POINTS = 64;
  localparam real PI = 3.14159265358979;
  localparam real EDGE_SLACK = 1e-7;  // cycles
  localparam real IDLE_INPUT_S = 1e-9;  // longer than any refresh step of the filter
  localparam real ITUNE_STEP = 2e-4;  // relative change that is passed on to the pump
  localparam real JITTER_REFERENCE_HZ = 1.2e9;

  int points [0:1];
  real grid [0:1][0:POINTS-1];
  real table_f [0:1][0:7][0:POINTS-1];
  real table_itune [0:1][0:POINTS-1];
  int segment [0:1];
  real tau [0:1];
  bit ramp;
  real ramp_start_s, ramp_s;
  real jitter_s;
  integer seed;
  bit loaded = 0;

  // V-to-I output as the Vctrl it follows, and ring phase in cycles, at t_state
  real t_state, x_state, phase_state, v_state;
  real cycles, plan_ps;
  bit running = 0;

  initial begin
    load_main();
    read_set(0);
    ramp = load_end();
    if (ramp) begin
      read_set(1);
      ramp_start_s = plusarg_real("ramp_start_us", -1.0) * 1e-6;
      ramp_s = plusarg_real("ramp_us", -1.0) * 1e-6;
      if (ramp_start_s < 0.0 || ramp_s <= 0.0) $fatal(1, "vco: +params_end needs +ramp_start_us and +ramp_us");
    end
    jitter_s = value(0, "ring_jitter_s");
    seed = 20261;
    v_state = plusarg_real("vctrl0", 0.0);
    x_state = v_state;
    phase_state = 0.0;
    cycles = 0.0;
    t_state = 0.0;
    plan_ps = 0.0;
    ring = 1'b0;
    itune = 0.0;
    loaded = 1;
    if (ready === 1'b1) start();
  end

  task automatic read_set(input int set);
    points[set] = int'(value(set, "vco_points"));
    if (points[set] < 2 || points[set] > POINTS) $fatal(1, "vco: vco_points %0d out of range", points[set]);
    for (int k = 0; k < points[set]; k++) begin
      grid[set][k] = value(set, key("vco_v", k));
      if (k > 0 && grid[set][k] <= grid[set][k-1]) $fatal(1, "vco: vco_v not ascending at %0d", k);
      table_itune[set][k] = value(set, key("vco_itune", k));
      for (int b = 0; b < 8; b++) begin
        table_f[set][b][k] = value(set, key("vco_f", b, k));
        if (table_f[set][b][k] <= 0.0) $fatal(1, "vco: vco_f_%0d_%0d is not positive", b, k);
      end
    end
    tau[set] = 1.0 / (2.0 * PI * value(set, "vco_pole_hz"));
    segment[set] = 0;
  endtask

  // share of the end set at time t
  function automatic real blend(input real t);
    if (!ramp || t <= ramp_start_s) return 0.0;
    if (t >= ramp_start_s + ramp_s) return 1.0;
    return (t - ramp_start_s) / ramp_s;
  endfunction

  // linear in the table, held at its ends; column 8 is itune
  function automatic real lookup(input int set, input int column, input real v);
    int k, last;
    real w;
    last = points[set] - 2;
    k = segment[set];
    while (k > 0 && v < grid[set][k]) k--;
    while (k < last && v > grid[set][k+1]) k++;
    segment[set] = k;
    w = (v - grid[set][k]) / (grid[set][k+1] - grid[set][k]);
    if (w < 0.0) w = 0.0;
    if (w > 1.0) w = 1.0;
    if (column == 8) return table_itune[set][k] + w * (table_itune[set][k+1] - table_itune[set][k]);
    return table_f[set][column][k] + w * (table_f[set][column][k+1] - table_f[set][column][k]);
  endfunction

  function automatic real frequency(input real v, input real t);
    real share;
    share = blend(t);
    if (share == 0.0) return lookup(0, band, v);
    return (1.0 - share) * lookup(0, band, v) + share * lookup(1, band, v);
  endfunction

  function automatic real tuning_current(input real v, input real t);
    real share;
    share = blend(t);
    if (share == 0.0) return lookup(0, 8, v);
    return (1.0 - share) * lookup(0, 8, v) + share * lookup(1, 8, v);
  endfunction

  function automatic real pole(input real t);
    real share;
    share = blend(t);
    return (1.0 - share) * tau[0] + share * tau[1];
  endfunction

  // V-to-I pole driven by an input ramp from va to vb over h, exact
  function automatic real follow(input real x, input real va, input real vb, input real h, input real time_constant);
    real slope;
    slope = (vb - va) / h;
    return vb - slope * time_constant + (x - va + slope * time_constant) * $exp(-h / time_constant);
  endfunction

  // state at t_end, input linear from va to vb
  task automatic integrate(input real t_begin, input real t_end, input real va, input real vb,
                           inout real x, inout real phase);
    int steps;
    real h, time_constant, ta, xa, xm, xb, vma, vmb, vme, fa, fm, fb, span, x_end, f_input;
    span = t_end - t_begin;
    if (span <= 0.0) return;
    time_constant = pole(t_begin);

    // constant input: the pole is exact, and so is the phase while the curve is linear between x and the input
    if (va == vb) begin
      x_end = va + (x - va) * $exp(-span / time_constant);
      f_input = frequency(va, t_begin + 0.5 * span);
      if ((x - va) < 1e-7 && (va - x) < 1e-7) phase = phase + f_input * span;
      else phase = phase + f_input * span + (frequency(x, t_begin + 0.5 * span) - f_input)
                           * time_constant * (1.0 - (x_end - va) / (x - va));
      x = x_end;
      return;
    end

    // ramp, Simpson on half-pole sub-steps
    steps = $rtoi(span / (0.5 * time_constant)) + 1;
    if (steps > 60) steps = 60;
    h = span / steps;
    xa = x;
    ta = t_begin;
    fa = frequency(xa, ta);
    for (int i = 0; i < steps; i++) begin
      vma = va + (vb - va) * (i * h) / span;
      vme = va + (vb - va) * ((i + 0.5) * h) / span;
      vmb = va + (vb - va) * ((i + 1) * h) / span;
      xm = follow(xa, vma, vme, 0.5 * h, time_constant);
      xb = follow(xm, vme, vmb, 0.5 * h, time_constant);
      fm = frequency(xm, ta + 0.5 * h);
      fb = frequency(xb, ta + h);
      phase = phase + h * (fa + 4.0 * fm + fb) / 6.0;
      xa = xb;
      fa = fb;
      ta = ta + h;
    end
    x = xa;
  endtask

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // input known up to now
  task automatic commit(input real v_new);
    real now;
    now = now_s();
    integrate(t_state, now, v_state, v_new, x_state, phase_state);
    t_state = now;
    v_state = v_new;
  endtask

  // next rising edge
  task automatic plan(input real x_now, input real phase_now);
    real now, x, phase, target, dt, error;
    if (!running) begin
      plan_ps = 0.0;
      return;
    end

    // a band that is not driven stops the ring with an unknown output
    if (^band === 1'bx) begin
      ring = 1'bx;
      plan_ps = 0.0;
      return;
    end
    now = now_s();
    target = cycles + 1.0;
    dt = (target - phase_now) / frequency(x_now, now);
    for (int i = 0; i < 4 && dt > 0.0; i++) begin
      x = x_state;
      phase = phase_state;
      integrate(t_state, now + dt, v_state, v_state, x, phase);
      error = target - phase;
      if (error < EDGE_SLACK && error > -EDGE_SLACK) break;
      dt = dt + error / frequency(x, now + dt);
    end
    if (dt < 1e-15) dt = 1e-15;
    plan_ps = dt * 1e12;
  endtask

  task automatic update_itune(input real x_now);
    real next;
    next = running ? tuning_current(x_now, now_s()) : 0.0;
    if (next == 0.0 || itune == 0.0 || (next - itune) > ITUNE_STEP * itune || (itune - next) > ITUNE_STEP * itune)
      itune = next;
  endtask

  // state now, input held
  task automatic current_state(output real x, output real phase);
    x = x_state;
    phase = phase_state;
    integrate(t_state, now_s(), v_state, v_state, x, phase);
  endtask

  task automatic replan();
    real x, phase;
    current_state(x, phase);
    update_itune(x);
    plan(x, phase);
  endtask

  task automatic start();
    t_state = now_s();
    v_state = vctrl;
    x_state = vctrl;
    phase_state = cycles;
    running = 1;
    replan();
  endtask

  task automatic stop();
    commit(vctrl);
    running = 0;
    ring = 1'b0;
    itune = 0.0;
    plan_ps = 0.0;
  endtask

  // rising edge at each whole cycle, falling edge half a period later
  task automatic on_timer();
    real x, phase, f, shift;
    current_state(x, phase);
    if (phase >= cycles + 1.0 - 1e-5) begin
      cycles = cycles + 1.0;
      f = frequency(x, now_s());
      ring = 1'b1;
      ring <= #(0.5e12 / f) 1'b0;
      if (jitter_s > 0.0) begin
        shift = jitter_s * $sqrt(JITTER_REFERENCE_HZ / f) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        phase_state = phase_state - f * shift;
        phase = phase - f * shift;
      end

      // inputs have been still for longer than any refresh step, so the state can be kept
      if (now_s() - t_state > IDLE_INPUT_S) begin
        t_state = now_s();
        x_state = x;
        phase_state = phase;
      end
    end
    update_itune(x);
    plan(x, phase);
  endtask

  always begin : timer
    if (plan_ps > 0.0) begin
      #(plan_ps);
      on_timer();
    end
    else @(ready or band or vctrl or plan_ps);
  end

  always @(vctrl) if (loaded && running) begin
    commit(vctrl);
    update_itune(x_state);
    plan(x_state, phase_state);
    disable timer;
  end

  always @(band) if (loaded && running) begin
    commit(v_state);
    replan();
    disable timer;
  end

  always @(ready) if (loaded) begin
    if (ready === 1'b1 && !running) start();
    else if (ready !== 1'b1 && running) stop();
    disable timer;
  end

endmodule
