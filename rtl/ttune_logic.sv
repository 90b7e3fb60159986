// Logic of tapcoiltune

`timescale 1ns/1ps

module ttune_logic (
  input  logic        CLK,
  input  logic        EN,
  input  logic        RST_N,
  input  logic [2:0]  GAIN,
  input  logic        LOAD,
  input  logic [7:0]  CODE_IN,
  input  logic        WINN,
  input  logic        WINP,
  input  logic        SIGN,
  input  logic        LOSS,
  output logic [7:0]  CODE,
  output logic        BIAS_EN,
  output logic        INT_EN,
  output logic        RUN,
  output logic        CHG,
  output logic [15:0] PROW_N,
  output logic [15:0] PCOL_N,
  output logic [15:0] NROW_N,
  output logic [15:0] NCOL_N
);

  logic count_en, gear_clear;
  logic toggle_n, toggle_p, seen_toggle_n, seen_toggle_p;
  logic dec_n_seen, dec_n_down, dec_p_seen, dec_p_down;
  logic [7:0] code_p, code_n;

  ttune_sequencer sequencer (
    .clk(CLK), .rst_n(RST_N), .en(EN), .clock_lost(LOSS),
    .bias_en(BIAS_EN), .int_en(INT_EN), .run(RUN), .charge(CHG),
    .count_en(count_en), .gear_clear(gear_clear)
  );

  // Window closures
  always_ff @(negedge WINN or negedge RST_N)
    if (!RST_N) toggle_n <= 1'b0;
    else toggle_n <= ~toggle_n;

  always_ff @(negedge WINP or negedge RST_N)
    if (!RST_N) toggle_p <= 1'b0;
    else toggle_p <= ~toggle_p;

  // NMOS decision at the falling edge, PMOS decision at the rising edge
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      seen_toggle_n <= 1'b0;
      dec_n_seen    <= 1'b0;
      dec_n_down    <= 1'b0;
    end else begin
      seen_toggle_n <= toggle_n;
      dec_n_seen    <= toggle_n ^ seen_toggle_n;
      dec_n_down    <= SIGN;
    end

  assign dec_p_seen = toggle_p ^ seen_toggle_p;
  assign dec_p_down = SIGN;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) seen_toggle_p <= 1'b0;
    else seen_toggle_p <= toggle_p;

  ttune_integrator integrator (
    .clk(CLK), .rst_n(RST_N), .count_en(count_en), .gear_clear(gear_clear),
    .load(LOAD), .code_in(CODE_IN), .gain(GAIN),
    .dec_n_seen(dec_n_seen), .dec_n_down(dec_n_down),
    .dec_p_seen(dec_p_seen), .dec_p_down(dec_p_down),
    .code(CODE)
  );

  // Tap codes: VTUNEP changes while its comparator is idle at the falling edge, VTUNEN at the rising edge
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) code_p <= 8'd128;
    else code_p <= CODE;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) code_n <= 8'd128;
    else code_n <= CODE;

  // One-hot row and column selects, active low for the inverting buffers
  assign PROW_N = ~(16'd1 << code_p[7:4]);
  assign PCOL_N = ~(16'd1 << code_p[3:0]);
  assign NROW_N = ~(16'd1 << code_n[7:4]);
  assign NCOL_N = ~(16'd1 << code_n[3:0]);

endmodule
