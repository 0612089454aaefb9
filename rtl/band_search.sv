module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [4:0] ratio,
  output logic       measure,
  input  logic       measure_done,
  input  logic [9:0] measure_count,
  output logic [2:0] band,
  output logic       done,
  output logic       fail
);
  typedef enum logic [2:0] {IDLE, START, WAIT, COMPARE, CHOOSE, FINISH} state_t;
  state_t state;
  logic [1:0] step;
  logic [2:0] code;
  logic [9:0] slower_count;
  logic slower_valid;
  logic [9:0] target;

  assign target = {3'd0, ratio, 2'd0};

  // trial code of each window
  logic [2:0] trial;

  always_comb
    case (step)
      2'd0: trial = code | 3'b100;
      2'd1: trial = code | 3'b010;
      2'd2: trial = code | 3'b001;
      default: trial = code;
    endcase

  // final band, or the next slower one where it is closer and the final band is more than a fifth
  // over the target, judged over two more cycles to meet the slow corner
  logic [10:0] error_code, error_slower;
  logic pick_slower, far_code, far_slower;
  logic [9:0] final_count;

  function automatic logic [10:0] distance(input logic [9:0] count, input logic [9:0] goal);
    return count >= goal ? {1'b0, count - goal} : {1'b0, goal - count};
  endfunction

  // a faster band within a fifth over the target stays: it locks below vmid, which leaves the top of
  // the control range to the slow corner's cold drift
  function automatic logic within_fifth(input logic [9:0] count, input logic [9:0] goal);
    return count >= goal && 5 * {3'd0, count - goal} <= {3'd0, goal};
  endfunction

  function automatic logic too_far(input logic [10:0] error, input logic [9:0] goal);
    return 20 * {4'd0, error} > 3 * {5'd0, goal};
  endfunction

  logic [2:0] chosen;
  logic [9:0] chosen_count;
  logic beyond_end;

  always_comb begin
    chosen = pick_slower ? code + 3'd1 : code;
    chosen_count = pick_slower ? slower_count : final_count;
    beyond_end = (chosen == 3'd0 && chosen_count < target) || (chosen == 3'd7 && chosen_count > target);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      code <= '0;
      slower_count <= '0;
      slower_valid <= 1'b0;
      final_count <= '0;
      error_code <= '0;
      error_slower <= '0;
      pick_slower <= 1'b0;
      far_code <= 1'b0;
      far_slower <= 1'b0;
      measure <= 1'b0;
      band <= 3'd3;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      measure <= 1'b0;
      if (!active) begin
        state <= IDLE;
        done <= 1'b0;
      end else
        case (state)
          IDLE: begin
            state <= START;
            step <= '0;
            code <= '0;
            slower_valid <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
          end
          START: begin
            band <= trial;
            measure <= 1'b1;
            state <= WAIT;
          end
          WAIT:
            if (measure_done) begin
              if (step != 2'd3) begin
                // at or above the target: keep
                if (measure_count >= target)
                  code <= trial;
                else begin
                  slower_count <= measure_count;
                  slower_valid <= 1'b1;
                end
                step <= step + 2'd1;
                state <= START;
              end else begin
                final_count <= measure_count;
                error_code <= distance(measure_count, target);
                error_slower <= distance(slower_count, target);
                state <= COMPARE;
              end
            end
          COMPARE: begin
            pick_slower <= slower_valid && error_slower < error_code && !within_fifth(final_count, target);
            far_code <= too_far(error_code, target);
            far_slower <= too_far(error_slower, target);
            state <= CHOOSE;
          end
          CHOOSE: begin
            band <= chosen;
            fail <= beyond_end && (pick_slower ? far_slower : far_code);
            done <= 1'b1;
            state <= FINISH;
          end
          default: ;
        endcase
    end
endmodule
