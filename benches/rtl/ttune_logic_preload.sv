// Logic started running with its code preloaded

`timescale 1ns/1ns

module ttune_logic_preload (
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
  input  logic        OPENN,
  input  logic        OPENP,
  input  logic        HELDN,
  input  logic        HELDP,
  input  logic        DONE,
  output logic [7:0]  CODE,
  output logic        BIAS_EN_N,
  output logic        INT_EN_N,
  output logic        RUN_N,
  output logic        CHG,
  output logic [15:0] PROW,
  output logic [15:0] PCOL,
  output logic [15:0] NROW,
  output logic [15:0] NCOL,
  output logic        RELN,
  output logic        RELP,
  output logic        STROBE
);

  logic [15:0] core_prow, core_pcol, core_nrow, core_ncol;
  logic code_ready = 1'b0;

  ttune_logic logic_core (
    .CLK, .EN, .RST_N, .GAIN, .LOAD, .CODE_IN, .WINN, .WINP, .SIGN, .LOSS,
    .OPENN, .OPENP, .HELDN, .HELDP, .DONE,
    .CODE, .BIAS_EN_N, .INT_EN_N, .RUN_N, .CHG, .PROW(core_prow), .PCOL(core_pcol),
    .NROW(core_nrow), .NCOL(core_ncol), .RELN, .RELP, .STROBE
  );

  logic [7:0] code_start;

  // Select no tap until the code has come in, so that the string holds its settled start
  assign PROW = code_ready ? core_prow : '0;
  assign PCOL = code_ready ? core_pcol : '0;
  assign NROW = code_ready ? core_nrow : '0;
  assign NCOL = code_ready ? core_ncol : '0;

  // Start active and charged at the floor gear with no window pending. The pins reach the logic
  // with the simulator's first time step, and every input reads 0 before it, RST_N too. That
  // first 0 comes with no edge, so nothing is reset and every state has to be given here.
  initial begin
    force logic_core.sequencer.state          = logic_core.sequencer.ACTIVE;
    force logic_core.sequencer.cycles         = 14'd0;
    force logic_core.sequencer.first_done     = 1'b1;
    force logic_core.sequencer.stale          = 1'b1;
    force logic_core.capture_rst_n            = 1'b1;
    force logic_core.capture_n.arm_toggle     = 1'b0;
    force logic_core.capture_n.arm_ack        = 1'b0;
    force logic_core.capture_n.capture_toggle = 1'b0;
    force logic_core.capture_n.capture_ack    = 1'b0;
    force logic_core.capture_n.decision       = 1'b0;
    force logic_core.capture_n.seen           = 1'b0;
    force logic_core.capture_n.strobe         = 1'b0;
    force logic_core.capture_p.arm_toggle     = 1'b0;
    force logic_core.capture_p.arm_ack        = 1'b0;
    force logic_core.capture_p.capture_toggle = 1'b0;
    force logic_core.capture_p.capture_ack    = 1'b0;
    force logic_core.capture_p.decision       = 1'b0;
    force logic_core.capture_p.seen           = 1'b0;
    force logic_core.capture_p.strobe         = 1'b0;
    force logic_core.dec_n_seen               = 1'b0;
    force logic_core.dec_n_down               = 1'b0;
    force logic_core.integrator.now           = {8'd128, 3'b000, 3'd0, 1'b0, 6'd0};
    force logic_core.code_p                   = 8'd128;
    force logic_core.code_n                   = 8'd128;

    // Take both tap codes from the CODE_IN pins
    wait (RST_N === 1'b1);
    code_start = CODE_IN;
    force logic_core.integrator.now           = {code_start, 3'b000, 3'd0, 1'b0, 6'd0};
    force logic_core.code_p                   = code_start;
    force logic_core.code_n                   = code_start;
    code_ready = 1'b1;

    #1;
    release logic_core.sequencer.state;
    release logic_core.sequencer.cycles;
    release logic_core.sequencer.first_done;
    release logic_core.sequencer.stale;
    release logic_core.capture_n.arm_toggle;
    release logic_core.capture_n.arm_ack;
    release logic_core.capture_n.capture_toggle;
    release logic_core.capture_n.capture_ack;
    release logic_core.capture_n.decision;
    release logic_core.capture_rst_n;
    release logic_core.capture_n.seen;
    release logic_core.capture_n.strobe;
    release logic_core.capture_p.arm_toggle;
    release logic_core.capture_p.arm_ack;
    release logic_core.capture_p.capture_toggle;
    release logic_core.capture_p.capture_ack;
    release logic_core.capture_p.decision;
    release logic_core.capture_p.seen;
    release logic_core.capture_p.strobe;
    release logic_core.dec_n_seen;
    release logic_core.dec_n_down;

    // Drop the count at the first rising edge, because no window lies behind it
    @(posedge CLK);
    #1;
    release logic_core.integrator.now;
    release logic_core.code_p;
    release logic_core.code_n;
  end

endmodule
