module monitor (
  input  logic       ref_clk,
  input  logic       mon,
  input  logic       rst_n,
  input  logic       measure,
  output logic       measure_done,
  output logic [9:0] measure_count,
  input  logic       selftest_start,
  input  logic [1:0] window,
  input  logic [9:0] expected,
  output logic       selftest_busy,
  output logic       selftest_done,
  output logic       selftest_pass,
  output logic [9:0] count,
  output logic       gap
);
  localparam int WIDTH = 12;
  localparam logic [2:0] GUARD = 3'd4;
  localparam logic [9:0] SEARCH_CYCLES = 10'd64;

  // prescaled clock counter, Gray coded
  logic mon_rst_n;
  logic [WIDTH-1:0] mon_binary, mon_gray;

  synchronizer mon_reset (.clk(mon), .rst_n(rst_n), .d(1'b1), .q(mon_rst_n));

  always_ff @(posedge mon or negedge mon_rst_n)
    if (!mon_rst_n) begin
      mon_binary <= '0;
      mon_gray <= '0;
    end else begin
      mon_binary <= mon_binary + 1'b1;
      mon_gray <= (mon_binary + 1'b1) ^ ((mon_binary + 1'b1) >> 1);
    end

  // into the reference domain
  logic [WIDTH-1:0] gray_sync, now, last;

  synchronizer #(.WIDTH(WIDTH)) gray_in (.clk(ref_clk), .rst_n(rst_n), .d(mon_gray), .q(gray_sync));

  always_comb begin
    now = gray_sync;
    for (int shift = 1; shift < WIDTH; shift++)
      now = now ^ (gray_sync >> shift);
  end

  // more than 3 edges in one reference cycle means the reference paused
  logic [WIDTH-1:0] step;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      last <= '0;
    else
      last <= now;

  assign step = now - last;
  assign gap = step > 3;

  // window engine
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;
  phase_t phase;
  logic owner_search, selftest_pending;
  logic [2:0] settle;
  logic [9:0] remaining;
  logic [WIDTH-1:0] start_value, elapsed;
  logic [9:0] saturated;

  assign elapsed = now - start_value;
  assign saturated = elapsed > 1023 ? 10'd1023 : elapsed[9:0];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      owner_search <= 1'b0;
      selftest_pending <= 1'b0;
      settle <= '0;
      remaining <= '0;
      start_value <= '0;
      measure_done <= 1'b0;
      measure_count <= '0;
      selftest_done <= 1'b0;
      selftest_pass <= 1'b0;
      count <= '0;
    end else begin
      measure_done <= 1'b0;
      if (selftest_start) begin
        selftest_pending <= 1'b1;
        selftest_done <= 1'b0;
        selftest_pass <= 1'b0;
      end

      // the search has priority and preempts a self-test, which then starts again
      if (measure) begin
        phase <= SETTLE;
        owner_search <= 1'b1;
        settle <= GUARD;
      end else begin
        case (phase)
          IDLE:
            if (selftest_pending) begin
              phase <= SETTLE;
              owner_search <= 1'b0;
              settle <= GUARD;
            end
          SETTLE:
            if (gap)
              settle <= GUARD;
            else if (settle != 0)
              settle <= settle - 3'd1;
            else begin
              phase <= COUNT;
              start_value <= now;
              remaining <= owner_search ? SEARCH_CYCLES : 10'd64 << window;
            end
          COUNT:
            if (gap) begin
              phase <= SETTLE;
              settle <= GUARD;
            end else if (remaining != 1)
              remaining <= remaining - 10'd1;
            else begin
              phase <= IDLE;
              if (owner_search) begin
                measure_done <= 1'b1;
                measure_count <= saturated;
              end else if (!selftest_start) begin
                selftest_pending <= 1'b0;
                selftest_done <= 1'b1;
                selftest_pass <= {1'b0, saturated} + 11'd1 >= {1'b0, expected}
                                 && {1'b0, saturated} <= {1'b0, expected} + 11'd1;
                count <= saturated;
              end
            end
          default:
            phase <= IDLE;
        endcase
      end
    end

  assign selftest_busy = selftest_pending;
endmodule
