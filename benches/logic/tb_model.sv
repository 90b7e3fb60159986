// Logic bench around the model

`timescale 1ns/1ps

module tb_model;

  localparam real BAND_LOW  = 87.5;
  localparam real BAND_HIGH = 92.5;

  logic CLK = 1'b0, EN = 1'b1, RST_N = 1'b1, LOAD = 1'b0;
  logic [2:0] GAIN = 3'd6;
  logic [7:0] CODE_IN = 8'd128, CODE;
  logic DR, BIAS_EN_N, INT_EN_N, RUN_N, LOSS;
  real v_c, cycle_start, cycle_stop, cycle_phase;
  int cycle_count;

  model_top model (.*);

  string case_name;
  int checks = 0, failed = 0;

  // Per-cycle record: start, stop, phase and the code after the cycle
  real starts[$], stops[$], phases[$];
  int  codes[$];

  always @(cycle_count) begin
    starts.push_back(cycle_start);
    stops.push_back(cycle_stop);
    phases.push_back(cycle_phase);
    codes.push_back(CODE);
  end

  // Report one check as it is made
  task automatic check(input string what, input bit ok, input string detail);
    checks++;
    if (ok) $display("PASS %s: %s (%s)", case_name, what, detail);
    else begin
      failed++;
      $display("FAIL %s: %s (%s)", case_name, what, detail);
    end
  endtask

  // Drive clock: low at time zero, a quarter period before its first rising edge. While
  // stopped it stays low, and it restarts with a rising edge.
  real freq_hz = 125e3;
  bit clock_stopped = 1'b0;

  initial begin
    #0.001;
    #(0.25e9 / freq_hz);
    forever begin
      CLK = 1'b1;
      #(0.5e9 / freq_hz);
      CLK = 1'b0;
      #(0.5e9 / freq_hz);
      while (clock_stopped) #(0.5e9 / freq_hz);
    end
  end

  // Start at time zero, as the model runs do: reset, then LOAD over the first rising edge
  task automatic start(input real drive_hz, input int code0, input int gain);
    freq_hz = drive_hz;
    CODE_IN = 8'(code0);
    GAIN = 3'(gain);
    #1 RST_N = 1'b0;
    #1 RST_N = 1'b1;
    LOAD = 1'b1;
    @(posedge CLK);
    #1 LOAD = 1'b0;
  endtask

  task automatic run_for(input real microseconds);
    #(microseconds * 1e3);
  endtask

  // Figures over the last few cycles
  function automatic real mean_phase(input int cycles);
    real sum;
    sum = 0.0;
    for (int k = phases.size() - cycles; k < phases.size(); k++) sum = sum + phases[k];
    return sum / cycles;
  endfunction

  function automatic int code_spread(input int cycles);
    int low, high;
    low = 255;
    high = 0;
    for (int k = codes.size() - cycles; k < codes.size(); k++) begin
      if (codes[k] < low) low = codes[k];
      if (codes[k] > high) high = codes[k];
    end
    return high - low;
  endfunction

  `include "model_settle.svh"

  // Count each window that opens its switch
  int windows_opened = 0;
  always @(posedge model.openn or posedge model.openp) windows_opened++;

  // Count DR rising edges
  int dr_rises = 0;
  always @(posedge DR) dr_rises++;

  // Lagging plant: a slower tank envelope. The code must settle without running to a rail,
  // and the phase must come within the specification's 2.5 deg.
  task automatic case_lag();
    int low, high;
    real envelope_us;

    envelope_us = 2.0 * model_params::get("coil_inductance") /
                  (model_params::get("coil_resistance") + model_params::get("driver_resistance") +
                   (model_params::get("switch_resistance_n") + model_params::get("switch_resistance_p")) / 4.0) * 1e6;
    start(125e3, 128, 7);
    low = 255;
    high = 0;
    repeat (150) begin
      @(posedge CLK);
      if (CODE < low) low = CODE;
      if (CODE > high) high = CODE;
    end
    check("code never reaches a rail", low > 0 && high < 255,
          $sformatf("envelope %.1f us, code from %0d to %0d over 150 cycles, rails 0 and 255", envelope_us, low, high));
    check("phase of the last 8 cycles within 90 +/- 2.5 deg", mean_phase(8) >= BAND_LOW && mean_phase(8) <= BAND_HIGH,
          $sformatf("%.2f deg", mean_phase(8)));
    check("limit cycle over the last 8 cycles at most 3 LSB", code_spread(8) <= 3,
          $sformatf("%0d LSB, the 0.3 deg limit-cycle line of the phase budget at 0.1 deg a code", code_spread(8)));
  endtask

  // Drive outside the tuning range: the code pins at its rail and never wraps
  task automatic case_saturate(input real drive_hz, input int rail);
    int reached, jumps, left, previous;
    string detail;

    start(drive_hz, 128, 7);
    reached = -1;
    jumps = 0;
    left = 0;
    previous = 128;
    for (int k = 0; k < 75; k++) begin
      @(posedge CLK);
      #1;
      if (int'(CODE) == rail && reached < 0) reached = k;
      if (reached >= 0 && int'(CODE) != rail) left++;
      if (int'(CODE) - previous > 128 || previous - int'(CODE) > 128) jumps++;
      previous = int'(CODE);
    end
    if (reached >= 0) detail = $sformatf("after %0d cycles at %.0f kHz", reached, drive_hz / 1e3);
    else detail = $sformatf("code %0d after 75 cycles at %.0f kHz", CODE, drive_hz / 1e3);
    check($sformatf("code reaches %0d", rail), reached >= 0, detail);
    check($sformatf("code stays at %0d", rail), reached >= 0 && left == 0,
          $sformatf("%0d later cycles off the rail, tolerance 0", left));
    check("code never wraps", jumps == 0, $sformatf("%0d steps over 128 LSB in one cycle", jumps));
  endtask

  // A window that never opens: the triangle's peak lies below the tap, so every count asks
  // for a wider window (a lower code) until the tap falls below the peak
  task automatic case_no_window();
    int rises, previous, code_at_open;
    real peak, expected;

    peak = model_params::get("tri_mean") + model_params::get("tri_amplitude") *
           model_params::get("tri_amplitude_freq") / 125e3;
    expected = (peak - model_params::get("vrefm") - model_params::get("tap_p_base") -
                model_params::get("slice_offset_n")) / model_params::get("tap_p_lsb");
    // GAIN 2 keeps the descent to about 1 LSB a cycle, so that the opening code is resolved
    start(125e3, 128, 2);
    rises = 0;
    previous = 128;
    code_at_open = -1;
    for (int k = 0; k < 120; k++) begin
      @(posedge CLK);
      #1;
      if (windows_opened == 0 && int'(CODE) > previous) rises++;
      if (windows_opened > 0 && code_at_open < 0) code_at_open = previous;
      previous = int'(CODE);
    end
    check("code never rises while no window opens", rises == 0,
          $sformatf("%0d rising counts, tolerance 0", rises));
    check("first window opens within 2 LSB of the tap at the triangle's peak",
          code_at_open >= 0 && code_at_open - expected <= 2.0 && expected - code_at_open <= 2.0,
          $sformatf("opened at code %0d, peak %.4f V puts the tap there at code %.1f", code_at_open, peak, expected));
  endtask

  // LOAD while the gear is up: the code takes CODE_IN and the gear returns to the floor
  task automatic case_load();
    int gear_before, code_after, moved;

    start(127e3, 128, 6);
    run_for(100);
    gear_before = model.logic_core.integrator.now.gear;
    @(negedge CLK);
    CODE_IN = 8'd200;
    LOAD = 1'b1;
    @(posedge CLK);
    #1 LOAD = 1'b0;
    code_after = CODE;
    check("LOAD takes CODE_IN at the rising edge", code_after == 200,
          $sformatf("code %0d, CODE_IN 200, tolerance 0", code_after));
    check("gear back at the floor from above it", gear_before > 0 && model.logic_core.integrator.now.gear == 0,
          $sformatf("gear %0d before, %0d after", gear_before, model.logic_core.integrator.now.gear));

    // At the floor gear the 16 counts of 8 cycles move the code by at most 2 LSB
    repeat (8) @(posedge CLK);
    #1;
    moved = (CODE > 200) ? CODE - 200 : 200 - CODE;
    check("code moves at most 2 LSB in the 8 cycles after LOAD", moved <= 2,
          $sformatf("%0d LSB, 16 counts of 1/8 LSB", moved));
  endtask

  // Sequence after a wake: BIAS_EN_N falls at edge 0 and INT_EN_N start cycles later. RUN_N
  // falls with INT_EN_N, or settle cycles later after a clock loss, and the count is held for the
  // 8 cycles after that. The phase allowance grows by the settling time.
  task automatic check_wake(input string cause, input int code_kept, input real wake_from,
                            input int start, input int settle);
    int edges, code_held;
    bit held;
    real wake, allowance;
    string detail;

    @(posedge CLK);
    #1;
    check($sformatf("%s: bias on, inputs %s and drive held at the first edge", cause,
                    start > 0 ? "open" : "connected"),
          BIAS_EN_N == 1'b0 && INT_EN_N == (start > 0) && RUN_N == 1'b1,
          $sformatf("BIAS_EN_N %b INT_EN_N %b RUN_N %b", BIAS_EN_N, INT_EN_N, RUN_N));
    edges = 0;
    while (INT_EN_N == 1'b1 && edges < 10) begin
      @(posedge CLK);
      #1;
      edges++;
    end
    check($sformatf("%s: inputs connected %0d cycles after the bias", cause, start), edges == start,
          $sformatf("%0d cycles, tolerance 0", edges));
    edges = 0;
    while (RUN_N == 1'b1 && edges < settle + 10) begin
      @(posedge CLK);
      #1;
      edges++;
    end
    check($sformatf("%s: drive released %0d cycles after the inputs", cause, settle),
          edges == settle && RUN_N == 1'b0 && INT_EN_N == 1'b0,
          $sformatf("%0d cycles, tolerance 0", edges));
    held = 1'b1;
    code_held = CODE;
    repeat (8) begin
      @(posedge CLK);
      #1;
      if (CODE != code_held) held = 1'b0;
    end
    check($sformatf("%s: code kept through power-down", cause), code_held == code_kept,
          $sformatf("%0d before, %0d after", code_kept, code_held));
    check($sformatf("%s: count held for 8 cycles after the release", cause), held,
          $sformatf("code %0d at the end", CODE));
    allowance = 250e-6 + settle / freq_hz;
    run_for(allowance * 1e6 + 50.0);
    wake = settle_time(wake_from);
    if (wake >= 0.0) detail = $sformatf("%.1f us after the wake began", wake * 1e6);
    else detail = $sformatf("not settled for 8 cycles in %.0f us", allowance * 1e6 + 50.0);
    check($sformatf("%s: phase within 2.5 deg within %.0f us", cause, allowance * 1e6),
          wake >= 0.0 && wake <= allowance, detail);
  endtask

  // Power-down by EN, then wake
  task automatic case_power_down();
    int code_kept, rises_before;
    real wake_from;

    start(125e3, 91, 6);
    run_for(150);
    #1000;
    EN = 1'b0;
    #1;
    check("nothing changes before the next rising edge", BIAS_EN_N == 1'b0 && RUN_N == 1'b0,
          $sformatf("BIAS_EN_N %b RUN_N %b", BIAS_EN_N, RUN_N));
    @(posedge CLK);
    #1;
    check("power-down at the first rising edge after EN falls",
          BIAS_EN_N == 1'b1 && INT_EN_N == 1'b1 && RUN_N == 1'b1,
          $sformatf("BIAS_EN_N %b INT_EN_N %b RUN_N %b", BIAS_EN_N, INT_EN_N, RUN_N));
    code_kept = CODE;
    #100;
    rises_before = dr_rises;
    run_for(100);
    check("drive held low through power-down", dr_rises == rises_before && DR == 1'b0,
          $sformatf("%0d DR rising edges in 100 us", dr_rises - rises_before));
    @(negedge CLK);
    #1000;
    EN = 1'b1;
    wake_from = $realtime * 1e-9;
    check_wake("EN", code_kept, wake_from, 3, 0);
  endtask

  // Clock loss: CLK held low for 60 us with EN high
  task automatic case_clock_loss();
    int code_kept;
    realtime stopped_at, loss_at;
    real loss_time, wake_from;

    loss_time = model_params::get("clock_loss_time");
    start(125e3, 91, 6);
    run_for(150);
    @(negedge CLK);
    clock_stopped = 1'b1;
    stopped_at = $realtime;
    code_kept = CODE;
    @(posedge LOSS);
    loss_at = $realtime;
    check("LOSS after the clock-loss time", (loss_at - stopped_at) * 1e-9 > loss_time - 0.5e-6 &&
          (loss_at - stopped_at) * 1e-9 < loss_time + 0.5e-6,
          $sformatf("%.2f us after the last edge, %.2f us +/- 0.5 us", (loss_at - stopped_at) * 1e-3, loss_time * 1e6));
    #1;
    check("forced power-down at LOSS", BIAS_EN_N == 1'b1 && INT_EN_N == 1'b1 && RUN_N == 1'b1 && LOSS == 1'b0,
          $sformatf("BIAS_EN_N %b INT_EN_N %b RUN_N %b LOSS %b", BIAS_EN_N, INT_EN_N, RUN_N, LOSS));
    #(60e3 - (loss_at - stopped_at));
    clock_stopped = 1'b0;
    wake_from = $realtime * 1e-9;
    check_wake("clock return", code_kept, wake_from, 0, model.logic_core.sequencer.SETTLE_CYCLES);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_model: give +case=NAME");
    $display("case %s", case_name);
    if (case_name == "lag") case_lag();
    else if (case_name == "saturate_low") case_saturate(132e3, 0);
    else if (case_name == "saturate_high") case_saturate(118e3, 255);
    else if (case_name == "no_window") case_no_window();
    else if (case_name == "load") case_load();
    else if (case_name == "power_down") case_power_down();
    else if (case_name == "clock_loss") case_clock_loss();
    else $fatal(1, "tb_model: no case %s", case_name);
    $display("case %s done: %0d checks, %0d failed", case_name, checks, failed);
    $finish;
  end

endmodule
