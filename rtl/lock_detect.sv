module lock_detect (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic enable,
  output logic locked
);
  localparam int WIDTH = 10;
  localparam int LOW = 5;
  localparam logic [4:0] WINDOW_END = 5'd31;

  // fb counter, Gray coded
  logic fb_rst_n;
  logic [WIDTH-1:0] fb_binary, fb_gray;
  logic low_full;

  synchronizer fb_reset (.clk(fb), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

  // the upper bits count on a carry registered a cycle ahead, so that no carry runs the whole
  // width within one fb period at the slow corner. The Gray copy follows the count a cycle late
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= '0;
      low_full <= 1'b0;
      fb_gray <= '0;
    end else begin
      fb_binary[LOW-1:0] <= fb_binary[LOW-1:0] + 1'b1;
      low_full <= fb_binary[LOW-1:0] == {{(LOW-1){1'b1}}, 1'b0};
      if (low_full)
        fb_binary[WIDTH-1:LOW] <= fb_binary[WIDTH-1:LOW] + 1'b1;
      fb_gray <= fb_binary ^ (fb_binary >> 1);
    end

  // into the reference domain
  logic [WIDTH-1:0] gray_sync, now, window_start, window_count;

  synchronizer #(.WIDTH(WIDTH)) gray_in (.clk(ref_clk), .rst_n(rst_n), .d(fb_gray), .q(gray_sync));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      now <= '0;
    else
      for (int k = 0; k < WIDTH; k++)
        now[k] <= ^(gray_sync >> k);

  // window slip, clamped
  logic signed [5:0] slip, slip_closed;

  assign window_count = now - window_start;

  always_comb
    if (window_count > 10'd47)
      slip = 6'sd15;
    else if (window_count < 10'd17)
      slip = -6'sd15;
    else
      slip = 6'(window_count - 10'd32);

  // running difference over four windows, within a span of one count
  logic [4:0] cycle;
  logic [1:0] windows;
  logic closed, summed;
  logic signed [5:0] history [1:3];
  logic signed [7:0] sum [1:4];
  logic bounded, below, above;
  logic all_bounded, any_below, any_above;
  logic signed [4:0] drift, drift_next, drift_summed;
  logic signed [4:0] slip_small;

  always_comb begin
    sum[1] = history[1];
    sum[2] = sum[1] + history[2];
    sum[3] = sum[2] + history[3];
    sum[4] = sum[3] + slip_closed;
    bounded = 1'b1;
    below = 1'b0;
    above = 1'b0;
    for (int k = 1; k <= 4; k++) begin
      bounded = bounded && sum[k] >= -8'sd1 && sum[k] <= 8'sd1;
      below = below || sum[k] == -8'sd1;
      above = above || sum[k] == 8'sd1;
    end

    if (slip_closed > 6'sd7)
      slip_small = 5'sd7;
    else if (slip_closed < -6'sd7)
      slip_small = -5'sd7;
    else
      slip_small = 5'(slip_closed);
    drift_next = drift + slip_small;
  end

  // a window's slip is taken at its end, summed in the next cycle and judged in the one after
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= '0;
      windows <= '0;
      closed <= 1'b0;
      summed <= 1'b0;
      window_start <= '0;
      slip_closed <= '0;
      for (int k = 1; k <= 3; k++)
        history[k] <= '0;
      all_bounded <= 1'b0;
      any_below <= 1'b0;
      any_above <= 1'b0;
      drift_summed <= '0;
      drift <= '0;
      locked <= 1'b0;
    end else if (!enable) begin
      cycle <= '0;
      windows <= '0;
      closed <= 1'b0;
      summed <= 1'b0;
      window_start <= now;
      drift <= '0;
      locked <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      closed <= cycle == WINDOW_END;
      summed <= closed;

      if (cycle == WINDOW_END) begin
        window_start <= now;
        slip_closed <= slip;
      end

      if (closed) begin
        history[1] <= history[2];
        history[2] <= history[3];
        history[3] <= slip_closed;
        all_bounded <= bounded;
        any_below <= below;
        any_above <= above;
        drift_summed <= drift_next;
      end

      if (summed) begin
        if (!locked) begin
          if (windows != 2'd3)
            windows <= windows + 2'd1;
          if (windows == 2'd3 && all_bounded && !(any_below && any_above)) begin
            locked <= 1'b1;
            drift <= '0;
          end
        end else if (drift_summed > 5'sd2 || drift_summed < -5'sd2) begin
          locked <= 1'b0;
          windows <= '0;
        end else
          drift <= drift_summed;
      end
    end
endmodule
