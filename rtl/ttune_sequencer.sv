// Power-down and wake sequencer

`timescale 1ns/1ns

module ttune_sequencer #(
  parameter int START_CYCLES  = 3,
  parameter int CHARGE_CYCLES = 8192,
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

  typedef enum logic [2:0] {OFF, START, CHARGE, HOLD, ACTIVE} state_t;

  state_t      state;
  logic [13:0] cycles;
  logic        first_done;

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
        OFF: begin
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
        CHARGE:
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

  assign bias_en    = state != OFF;
  assign int_en     = state == CHARGE || state == HOLD || state == ACTIVE;
  assign run        = state == HOLD || state == ACTIVE;
  assign charge     = state == CHARGE;
  assign count_en   = state == ACTIVE;
  assign gear_clear = state != ACTIVE;

endmodule
