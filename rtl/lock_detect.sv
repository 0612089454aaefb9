module lock_detect (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic enable,
  output logic locked
);
  localparam int WIDTH = 10;
  localparam logic [4:0] WINDOW_END = 5'd31;

  // fb counter, Gray coded
  logic fb_rst_n;
  logic [WIDTH-1:0] fb_binary, fb_gray;

  synchronizer fb_reset (.clk(fb), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
    end

  // into the reference domain
  logic [WIDTH-1:0] gray_sync, now, window_start, window_count;

  synchronizer #(.WIDTH(WIDTH)) gray_in (.clk(ref_clk), .rst_n(rst_n), .d(fb_gray), .q(gray_sync));

  always_comb begin
    now = gray_sync;
    for (int shift = 1; shift < WIDTH; shift++)
      now = now ^ (gray_sync >> shift);
  end

  // window slip, clamped
  logic signed [5:0] slip;

  assign window_count = now - window_start;

  always_comb
    if (window_count > 10'd47)
      slip = 6'sd15;
    else if (window_count < 10'd17)
      slip = -6'sd15;
    else
      slip = 6'(window_count - 10'd32);

  // running difference, four windows
  logic [4:0] cycle;
  logic [1:0] windows;
  logic signed [5:0] history [1:3];
  logic signed [7:0] sum [0:4];
  logic signed [7:0] lowest, highest;
  logic signed [4:0] drift, drift_next;
  logic signed [4:0] slip_small;
  logic steady;

  always_comb begin
    sum[0] = '0;
    sum[1] = history[1];
    sum[2] = sum[1] + history[2];
    sum[3] = sum[2] + history[3];
    sum[4] = sum[3] + slip;
    lowest = '0;
    highest = '0;
    for (int k = 1; k <= 4; k++) begin
      if (sum[k] < lowest)
        lowest = sum[k];
      if (sum[k] > highest)
        highest = sum[k];
    end
    steady = windows == 2'd3 && highest - lowest <= 8'sd1;

    if (slip > 6'sd7)
      slip_small = 5'sd7;
    else if (slip < -6'sd7)
      slip_small = -5'sd7;
    else
      slip_small = 5'(slip);
    drift_next = drift + slip_small;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= '0;
      windows <= '0;
      window_start <= '0;
      for (int k = 1; k <= 3; k++)
        history[k] <= '0;
      drift <= '0;
      locked <= 1'b0;
    end else begin
      if (!enable) begin
        cycle <= '0;
        windows <= '0;
        window_start <= now;
        drift <= '0;
        locked <= 1'b0;
      end else begin
        cycle <= cycle + 5'd1;
        if (cycle == WINDOW_END) begin
          window_start <= now;
          history[1] <= history[2];
          history[2] <= history[3];
          history[3] <= slip;
          if (!locked) begin
            if (windows != 2'd3)
              windows <= windows + 2'd1;
            if (steady) begin
              locked <= 1'b1;
              drift <= '0;
            end
          end else if (drift_next > 5'sd2 || drift_next < -5'sd2) begin
            locked <= 1'b0;
            windows <= '0;
          end else
            drift <= drift_next;
        end
      end
    end
endmodule
