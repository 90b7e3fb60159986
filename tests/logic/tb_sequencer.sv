// Sequencer wake and first-charge cases

`timescale 1ns/1ps

module tb_sequencer;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, clock_lost = 1'b0;
  logic bias_en, int_en, run, charge, count_en, gear_clear;
  int passed = 0, failed = 0;
  bit clock_on = 1'b1;
  int settle_edges;

  localparam int SETTLE = 30;

  ttune_sequencer #(.CHARGE_CYCLES(64), .SETTLE_CYCLES(SETTLE)) dut (.*);

  always #4000 if (clock_on) clk = ~clk;

  task automatic cycles(int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // Rising edges from now until the drive is released, at most limit
  task automatic edges_to_run(output int edges, input int limit);
    edges = 0;
    while (!run && edges < limit) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  task automatic check(string name, logic condition);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s (bias %b int %b run %b charge %b count %b)", name, bias_en, int_en, run, charge, count_en);
    end
  endtask

  initial begin
    // Reset, then enable
    #10000 rst_n = 1'b1;
    en = 1'b1;
    cycles(1);
    check("start: bias on, inputs open", bias_en && !int_en && !run);
    cycles(3);
    check("first wake charges VMID with the drive held", charge && int_en && !run);

    // Interrupt the charge
    cycles(20);
    en = 1'b0;
    cycles(1);
    check("enable low powers down", !bias_en && !charge && !run);
    en = 1'b1;
    cycles(4);
    check("an interrupted charge starts again", charge && !run);

    // Clock loss during the charge
    cycles(10);
    clock_lost = 1'b1;
    #100;
    check("clock loss powers down at once", !bias_en && !charge);
    clock_lost = 1'b0;
    cycles(4);
    check("after clock loss the charge starts again", charge);

    // Complete the charge
    cycles(64);
    check("charge done: drive released, count held", run && !charge && !count_en);
    cycles(8);
    check("count runs after the hold", run && count_en && !gear_clear);

    // Later wakes skip the charge
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(4);
    check("second wake skips the charge", run && !charge && !count_en);
    cycles(8);
    check("second wake counts after 8 cycles", count_en);

    // Clock loss while running: the next wake settles the servo with the drive held
    cycles(12);
    clock_lost = 1'b1;
    #100;
    clock_lost = 1'b0;
    check("clock loss while running powers down", !bias_en && !int_en && !run);
    cycles(1);
    check("wake after a clock loss connects the inputs at once with the drive held",
          bias_en && int_en && !run && !charge && !count_en);
    edges_to_run(settle_edges, SETTLE + 4);
    check($sformatf("drive released %0d cycles later (%0d)", SETTLE, settle_edges), settle_edges == SETTLE);
    cycles(8);
    check("count runs 8 cycles after the release", count_en);

    // A power-down from EN keeps the settled state
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(4);
    check("wake from EN after it skips the settling", run && !count_en);

    // EN falling while settling leaves the state stale
    clock_lost = 1'b1;
    #100;
    clock_lost = 1'b0;
    cycles(10);
    check("settling after a second loss", int_en && !run);
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(1);
    edges_to_run(settle_edges, SETTLE + 4);
    check("EN low while settling: the next wake settles again", int_en && settle_edges == SETTLE);

    // Reset clears the first-wake flag
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    cycles(4);
    check("reset brings the charge back", charge);

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer cases failed");
    $finish;
  end

endmodule
