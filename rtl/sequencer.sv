module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       override,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       detect_locked,
  input  logic       live_lol,
  output logic [2:0] state,
  output logic       bias_en,
  output logic       pin,
  output logic       en,
  output logic       rn,
  output logic       mon_en,
  output logic       searching,
  output logic       detecting,
  output logic       locked,
  output logic       cal_fail,
  output logic       drift_lost
);
  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CLOSE = 3'd3;
  localparam logic [2:0] WAIT_LOCK = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam logic [8:0] BIAS_CYCLES = 9'd200;
  localparam logic [8:0] IGNORE_CYCLES = 9'd16;
  localparam logic [8:0] WAIT_CYCLES = 9'd256;

  logic [2:0] next;
  logic [8:0] timer;
  logic [1:0] timeouts;
  logic timed_out, lol_seen;

  assign timed_out = timer == WAIT_CYCLES - 9'd1;
  assign lol_seen = live_lol && timer >= IGNORE_CYCLES - 9'd1;

  always_comb begin
    next = state;
    case (state)
      RESET:
        next = BIAS;
      BIAS:
        if (timer == BIAS_CYCLES - 9'd1)
          next = override ? CLOSE : SEARCH;
      SEARCH:
        if (search_done)
          next = search_fail ? FAIL : CLOSE;
      CLOSE:
        next = WAIT_LOCK;
      WAIT_LOCK:
        if (lol_seen)
          next = BIAS;
        else if (detect_locked)
          next = LOCKED;
        else if (timed_out)
          next = timeouts == 2'd2 ? FAIL : BIAS;
      LOCKED:
        if (live_lol || !detect_locked)
          next = BIAS;
      FAIL:
        next = FAIL;
      default:
        next = RESET;
    endcase
    if (restart)
      next = RESET;
  end

  // outputs are registered from the next state so that none can glitch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      timer <= '0;
      timeouts <= '0;
      bias_en <= 1'b0;
      pin <= 1'b0;
      en <= 1'b0;
      rn <= 1'b0;
      mon_en <= 1'b0;
      searching <= 1'b0;
      detecting <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      drift_lost <= 1'b0;
    end else begin
      state <= next;
      timer <= next != state ? '0 : timer + 9'd1;
      bias_en <= next != RESET;
      pin <= next == BIAS || next == SEARCH || next == FAIL;
      en <= next == CLOSE || next == WAIT_LOCK || next == LOCKED;
      rn <= next == CLOSE || next == WAIT_LOCK || next == LOCKED;
      mon_en <= next == BIAS || next == SEARCH;
      searching <= next == SEARCH;
      detecting <= next == WAIT_LOCK || next == LOCKED;
      locked <= next == LOCKED;
      drift_lost <= state == LOCKED && next == BIAS && !live_lol && !restart;

      if (restart) begin
        timeouts <= '0;
        cal_fail <= 1'b0;
      end else if (state == SEARCH && next == FAIL)
        cal_fail <= 1'b1;
      else if (state == WAIT_LOCK && next == FAIL) begin
        cal_fail <= 1'b1;
        timeouts <= '0;
      end else if (state == WAIT_LOCK && next == BIAS && !lol_seen)
        timeouts <= timeouts + 2'd1;
      else if (next == LOCKED)
        timeouts <= '0;
    end
endmodule
