// Power-down and wake sequencer

`timescale 1ns/1ns

module ttune_sequencer #(
  parameter int START_CYCLES  = 3,
  parameter int CHARGE_CYCLES = 8192,
  parameter int SETTLE_CYCLES = 30,
  parameter int HOLD_CYCLES   = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic clock_lost,
  output logic bias_en,     // bias, string, op-amp, servo and slices
  output logic int_en,      // integrator and servo inputs connected
  output logic run,         // drive and switch windows released
  output logic charge,      // VMID charger
  output logic count_en,
  output logic gear_clear
);

  typedef enum logic [2:0] {OFF, START, CHARGE, SETTLE, HOLD, ACTIVE} state_t;

  state_t      state;
  logic [13:0] cycles;
  logic        first_done;
  logic        stale;

  // Clock loss forces power-down at once, because no edge will come to do it
  logic clear_n;
  assign clear_n = rst_n && !clock_lost;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state  <= OFF;
      cycles <= '0;
    end else if (!en) begin
      state  <= OFF;
      cycles <= '0;
    end else begin
      case (state)
        OFF:
          if (first_done && stale) begin
            state  <= SETTLE;
            cycles <= 14'(SETTLE_CYCLES - 1);
          end else begin
            state  <= START;
            cycles <= 14'(START_CYCLES - 1);
          end
        START:
          if (cycles != 0) cycles <= cycles - 14'd1;
          else if (!first_done) begin
            state  <= CHARGE;
            cycles <= 14'(CHARGE_CYCLES - 1);
          end else begin
            state  <= HOLD;
            cycles <= 14'(HOLD_CYCLES - 1);
          end
        CHARGE, SETTLE:
          if (cycles != 0) cycles <= cycles - 14'd1;
          else begin
            state  <= HOLD;
            cycles <= 14'(HOLD_CYCLES - 1);
          end
        HOLD:
          if (cycles != 0) cycles <= cycles - 14'd1;
          else state <= ACTIVE;
        default: ;
      endcase
    end
  end

  // Set the first-wake flag only when the charge completes, so an interrupted charge restarts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) first_done <= 1'b0;
    else if (clear_n && en && state == CHARGE && cycles == 0) first_done <= 1'b1;

  // Mark the triangle and servo state stale as their inputs connect, and clear the mark only at a
  // power-down from EN out of a settled state. A clock loss comes after the triangle and servo
  // have integrated the stopped clock for three periods, so the wake after it connects their
  // inputs at once and settles them with the drive held.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stale <= 1'b0;
    else if (clear_n) begin
      if (!en) begin
        if (state == HOLD || state == ACTIVE) stale <= 1'b0;
      end else if (state == START && cycles == 0) stale <= 1'b1;
    end

  assign bias_en    = state != OFF;
  assign int_en     = state == CHARGE || state == SETTLE || state == HOLD || state == ACTIVE;
  assign run        = state == HOLD || state == ACTIVE;
  assign charge     = state == CHARGE;
  assign count_en   = state == ACTIVE;
  assign gear_clear = state != ACTIVE;

endmodule
