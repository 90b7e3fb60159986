// Tuning integrator

`timescale 1ns/1ns

module ttune_integrator #(
  parameter int RUN_RISE   = 16,  // same-direction counts before the first gear rise
  parameter int RISE_EVERY = 1,   // counts between further rises while the run lasts
  parameter int BACK_STEPS = 4    // overshoot stepped back at a reversal, in steps of the old gear
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       count_en,
  input  logic       gear_clear,
  input  logic       load,
  input  logic [7:0] code_in,
  input  logic [2:0] gain,
  input  logic       dec_n_seen,
  input  logic       dec_n_down,
  input  logic       dec_p_seen,
  input  logic       dec_p_down,
  output logic [7:0] code
);

  localparam int ACC_MAX = (256 << 3) - 1;

  typedef struct packed {
    logic [10:0] acc;    // code with three fraction bits
    logic [2:0]  gear;   // step is 2^(gear-3) LSB
    logic        dir;    // direction of the current run, 1 = down
    logic [5:0]  run;    // length of the current run in counts
  } state_t;

  state_t now, mid, next;

  // Apply one count
  function automatic state_t count(state_t s, logic seen, logic down_sign, logic [2:0] ceiling);
    state_t r;
    logic down;
    int signed acc, step, back;

    // A window that never opened asks for a wider window, which is a lower code
    down = !seen || down_sign;
    r = s;
    acc = int'(s.acc);

    if (down != s.dir) begin
      back = (s.gear != 3'd0) ? (BACK_STEPS << s.gear) : 0;
      acc = s.dir ? acc + back : acc - back;
      r.dir = down;
      r.run = 6'd1;
      if (s.gear != 3'd0) r.gear = s.gear - 3'd1;
    end else begin
      if (s.run != 6'h3f) r.run = s.run + 6'd1;
      if (s.run >= 6'(RUN_RISE) && ((int'(s.run) - RUN_RISE) % RISE_EVERY) == 0 && s.gear < ceiling)
        r.gear = s.gear + 3'd1;
    end

    step = 1 << r.gear;
    acc = down ? acc - step : acc + step;
    if (acc < 0) acc = 0;
    if (acc > ACC_MAX) acc = ACC_MAX;
    r.acc = 11'(acc);
    return r;
  endfunction

  // Two counts a cycle, the NMOS window first
  assign mid  = count(now, dec_n_seen, dec_n_down, gain);
  assign next = count(mid, dec_p_seen, dec_p_down, gain);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      now <= {11'd1024, 3'd0, 1'b0, 6'd0};
    end else if (load) begin
      now <= {code_in, 3'b000, 3'd0, 1'b0, 6'd0};
    end else if (gear_clear) begin
      now.gear <= 3'd0;
      now.run  <= 6'd0;
    end else if (count_en) begin
      now <= next;
    end
  end

  assign code = now.acc[10:3];

endmodule
