module watchdog (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic run,
  input  logic clear,
  output logic live,
  output logic sticky
);
  // 16 fb cycles rather than 8: the toggle's edges come every 26.7 ns, and a runaway band 0 drives fb to 350 MHz,
  // where 8 cycles last only 23 ns and would flag a loss while the reference runs
  localparam logic [4:0] LIMIT = 5'd16;

  // reference-side toggles
  logic [1:0] ref_divider;
  logic clear_toggle;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_divider <= '0;
      clear_toggle <= 1'b0;
    end else begin
      ref_divider <= ref_divider + 2'd1;
      if (clear)
        clear_toggle <= ~clear_toggle;
    end

  // fb-side resets
  logic chip_n, run_n;

  synchronizer chip_sync (.clk(fb), .rst_n(rst_n), .d(1'b1), .q(chip_n));
  synchronizer run_sync (.clk(fb), .rst_n(run), .d(1'b1), .q(run_n));

  // missing reference
  logic toggle_sync, toggle_last;
  logic [4:0] idle_cycles;

  synchronizer toggle_in (.clk(fb), .rst_n(run_n), .d(ref_divider[1]), .q(toggle_sync));

  always_ff @(posedge fb or negedge run_n)
    if (!run_n) begin
      toggle_last <= 1'b0;
      idle_cycles <= '0;
      live <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last)
        idle_cycles <= '0;
      else if (idle_cycles != LIMIT)
        idle_cycles <= idle_cycles + 5'd1;
      if (idle_cycles == LIMIT)
        live <= 1'b1;
    end

  // sticky copy, cleared only by a register write
  logic clear_sync, clear_last;

  synchronizer clear_in (.clk(fb), .rst_n(chip_n), .d(clear_toggle), .q(clear_sync));

  always_ff @(posedge fb or negedge chip_n)
    if (!chip_n) begin
      clear_last <= 1'b0;
      sticky <= 1'b0;
    end else begin
      clear_last <= clear_sync;
      if (live)
        sticky <= 1'b1;
      else if (clear_sync != clear_last)
        sticky <= 1'b0;
    end
endmodule
