// tapcoiltune model with its logic

`timescale 1ns/1ps

module model_top (
  input  logic       CLK,
  input  logic       EN,
  input  logic       RST_N,
  input  logic [2:0] GAIN,
  input  logic       LOAD,
  input  logic [7:0] CODE_IN,
  output logic [7:0] CODE,
  output logic       DR,
  output logic       BIAS_EN_N,
  output logic       INT_EN_N,
  output logic       RUN_N,
  output logic       LOSS,
  output real        v_c,
  output int         cycle_count,
  output real        cycle_start,
  output real        cycle_stop,
  output real        cycle_phase
);

  logic bias_en, int_en, run, chg;
  logic winn, winp, sign, openn, openp, heldn, heldp, done;
  logic reln, relp, strobe;
  logic [15:0] prow, pcol, nrow, ncol;
  logic open_n, open_p, replica_closed_n, replica_closed_p, track, reset, tick;
  real v_tri, v_tunep, v_tunen, v_t, v_swn, v_swp, coil_current, tank_time;
  int tank_updates;

  assign bias_en = ~BIAS_EN_N;
  assign int_en  = ~INT_EN_N;
  assign run     = ~RUN_N;

  // Logic, unchanged
  ttune_logic logic_core (
    .CLK, .EN, .RST_N, .GAIN, .LOAD, .CODE_IN,
    .WINN(winn), .WINP(winp), .SIGN(sign), .LOSS(LOSS),
    .OPENN(openn), .OPENP(openp), .HELDN(heldn), .HELDP(heldp), .DONE(done),
    .CODE, .BIAS_EN_N, .INT_EN_N, .RUN_N, .CHG(chg),
    .PROW(prow), .PCOL(pcol), .NROW(nrow), .NCOL(ncol),
    .RELN(reln), .RELP(relp), .STROBE(strobe)
  );

  // Triangle, taps and slices
  model_triangle triangle (.tick, .clk(CLK), .int_en, .v_tri);

  model_dac dac (.prow, .pcol, .nrow, .ncol, .v_tunep, .v_tunen);

  model_slice #(.SIDE("n")) slice_n (.v_tri, .v_tap(v_tunep), .bias_en, .win(winn));
  model_slice #(.SIDE("p")) slice_p (.v_tri, .v_tap(v_tunen), .bias_en, .win(winp));

  // Switch gate paths and the sampler
  model_gate_path #(.SIDE("n")) gate_n (.win(winn), .run, .open(open_n), .replica_closed(replica_closed_n));
  model_gate_path #(.SIDE("p")) gate_p (.win(winp), .run, .open(open_p), .replica_closed(replica_closed_p));

  model_sampler sampler (
    .run, .reln, .relp, .open_n, .open_p, .replica_closed_n, .replica_closed_p, .strobe,
    .v_swn, .v_swp, .tank_time, .track, .reset,
    .openn, .openp, .heldn, .heldp, .done, .sign
  );

  // Drive, tank and clock loss
  model_drive drive (.clk(CLK), .run, .dr(DR));

  model_tank tank (
    .dr(DR), .open_n, .open_p, .track, .reset,
    .v_c, .v_t, .v_swn, .v_swp, .coil_current, .tank_time, .tank_updates, .tick
  );

  model_clock_loss clock_loss (.clk(CLK), .bias_en, .loss(LOSS));

  // Phase of each drive cycle
  model_phase phase (
    .dr(DR), .v_c, .tank_time, .tank_updates,
    .cycle_count, .cycle_start, .cycle_stop, .cycle_phase
  );

  // Start active at the first reset release, as the whole-circuit benches start the logic:
  // drive, windows and counting run from the first cycle and a later wake skips the first
  // charge. The code itself comes in through LOAD.
  initial begin
    @(posedge RST_N);
    force logic_core.sequencer.state      = logic_core.sequencer.ACTIVE;
    force logic_core.sequencer.cycles     = 14'd0;
    force logic_core.sequencer.first_done = 1'b1;
    force logic_core.sequencer.stale      = 1'b1;
    #0.001;
    release logic_core.sequencer.state;
    release logic_core.sequencer.cycles;
    release logic_core.sequencer.first_done;
    release logic_core.sequencer.stale;
  end

  // Report the corner once
  initial
    $display("model: vdd %.3g V, vdrv %.3g V, vgate %.3g V, parameters from %s",
             model_params::get("vdd"), model_params::get("vdrv"), model_params::get("vgate"),
             model_params::path);

endmodule
