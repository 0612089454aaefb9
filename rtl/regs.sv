module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] ratio,
  output logic [2:0] override_band,
  output logic       override,
  output logic [2:0] trim,
  output logic [1:0] window,
  output logic       restart,
  output logic       selftest_start,
  output logic       lol_clear,
  output logic [9:0] expected,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic       selftest_done,
  input  logic       selftest_pass,
  input  logic [2:0] state,
  input  logic [9:0] count
);
  localparam logic [2:0] RATIO = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] TRIM = 3'd2;
  localparam logic [2:0] WINDOW = 3'd3;
  localparam logic [2:0] CONTROL = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] COUNT_LOW = 3'd6;
  localparam logic [2:0] COUNT_HIGH = 3'd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio <= 5'd16;
      override_band <= '0;
      override <= 1'b0;
      trim <= 3'd4;
      window <= 2'd2;
      expected <= 10'd256;
      restart <= 1'b0;
      selftest_start <= 1'b0;
      lol_clear <= 1'b0;
    end else begin
      restart <= we && addr == CONTROL && wdata[0];
      selftest_start <= we && addr == CONTROL && wdata[1];
      lol_clear <= we && addr == CONTROL && wdata[2];
      if (we)
        case (addr)
          RATIO: ratio <= wdata[4:0];
          BAND: {override, override_band} <= wdata[3:0];
          TRIM: trim <= wdata[2:0];
          WINDOW: window <= wdata[1:0];
          COUNT_LOW: expected[7:0] <= wdata;
          COUNT_HIGH: expected[9:8] <= wdata[1:0];
          default: ;
        endcase
    end

  logic [7:0] count_low, count_high;

  assign count_low = count[7:0];
  assign count_high = {6'd0, count[9:8]};

  always_comb
    case (addr)
      RATIO: rdata = {3'd0, ratio};
      BAND: rdata = {4'd0, override, override_band};
      TRIM: rdata = {5'd0, trim};
      WINDOW: rdata = {6'd0, window};
      STATUS: rdata = {state, selftest_pass, selftest_done, cal_fail, lol, lock};
      COUNT_LOW: rdata = count_low;
      COUNT_HIGH: rdata = count_high;
      default: rdata = 8'd0;
    endcase
endmodule
