// Logic started locked, in its hold state

`timescale 1ns/1ps

module ttune_logic_preload #(
  parameter int CODE0     = 128,
  parameter int HOLD_LEFT = 2
) (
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

  // Ignore clock loss while the rails of a preloaded start come up
  logic rails_up;
  initial begin
    rails_up = 1'b0;
    #2000 rails_up = 1'b1;
  end

  ttune_logic logic_core (
    .CLK, .EN, .RST_N, .GAIN, .LOAD, .CODE_IN, .WINN, .WINP, .SIGN,
    .LOSS(LOSS && rails_up),
    .CODE, .BIAS_EN, .INT_EN, .RUN, .CHG, .PROW_N, .PCOL_N, .NROW_N, .NCOL_N
  );

  // Preload a woken, charged state so that a bench starts rung up without the wake sequence
  initial begin
    force logic_core.sequencer.state      = logic_core.sequencer.HOLD;
    force logic_core.sequencer.cycles     = 14'(HOLD_LEFT);
    force logic_core.sequencer.first_done = 1'b1;
    force logic_core.integrator.now       = {8'(CODE0), 3'b000, 3'd0, 1'b0, 6'd0};
    force logic_core.code_p               = 8'(CODE0);
    force logic_core.code_n               = 8'(CODE0);
    force logic_core.toggle_n             = 1'b0;
    force logic_core.toggle_p             = 1'b0;
    force logic_core.seen_toggle_n        = 1'b0;
    force logic_core.seen_toggle_p        = 1'b0;
    force logic_core.dec_n_seen           = 1'b1;
    force logic_core.dec_n_down           = 1'b0;
    #1;
    release logic_core.sequencer.state;
    release logic_core.sequencer.cycles;
    release logic_core.sequencer.first_done;
    release logic_core.integrator.now;
    release logic_core.code_p;
    release logic_core.code_n;
    release logic_core.toggle_n;
    release logic_core.toggle_p;
    release logic_core.seen_toggle_n;
    release logic_core.seen_toggle_p;
    release logic_core.dec_n_seen;
    release logic_core.dec_n_down;
  end

endmodule
