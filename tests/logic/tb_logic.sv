// Window capture and count cases

`timescale 1ns/1ps

module tb_logic;

  localparam bit N = 1'b0, P = 1'b1;

  logic CLK = 1'b0, EN = 1'b0, RST_N = 1'b1, LOAD = 1'b0, LOSS = 1'b0;
  logic [2:0] GAIN = 3'd0;
  logic [7:0] CODE_IN = 8'd0;
  logic WINN = 1'b0, WINP = 1'b0, OPENN = 1'b0, OPENP = 1'b0, HELDN = 1'b0, HELDP = 1'b0;
  logic SIGN = 1'b1, DONE = 1'b0;
  logic [7:0] CODE;
  logic BIAS_EN_N, INT_EN_N, RUN_N, CHG, RELN, RELP, STROBE;
  logic [15:0] PROW, PCOL, NROW, NCOL;
  wire RUN = ~RUN_N;

  ttune_logic #(.CHARGE_CYCLES(4)) dut (.*);

  // Drive clock, 125 kHz
  always #4000 CLK = ~CLK;

  // StrongARM: decide 2 ns after the strobe, precharge 1 ns after it ends
  bit latch_input, latch_dead;

  always @(posedge STROBE)
    if (!latch_dead) begin
      #1.5 SIGN = latch_input;
      #0.5 DONE = 1'b1;
    end

  always @(negedge STROBE) begin
    #1 DONE = 1'b0;
    SIGN = 1'b1;
  end

  // Edge counts of the outputs in one case
  int reln_rises, relp_rises, strobe_rises;
  always @(posedge RELN) reln_rises++;
  always @(posedge RELP) relp_rises++;
  always @(posedge STROBE) strobe_rises++;

  // Case bookkeeping
  string case_name;
  bit case_ok;
  int passed = 0, failed = 0;
  realtime case_start;

  task automatic check(string what, logic condition);
    if (condition !== 1'b1) begin
      case_ok = 1'b0;
      $display("      at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic begin_case(string name);
    @(negedge CLK);
    case_start   = $realtime;
    case_name    = name;
    case_ok      = 1'b1;
    reln_rises   = 0;
    relp_rises   = 0;
    strobe_rises = 0;
    $display("case  %s", name);
  endtask

  task automatic end_case();
    if (case_ok) begin
      passed++;
      $display("pass  %s", case_name);
    end else begin
      failed++;
      $display("FAIL  %s", case_name);
    end
  endtask

  // Wait until a time after the case's first falling edge
  task automatic at(realtime offset);
    #(case_start + offset - $realtime);
  endtask

  // Switch-side signals of one window
  task automatic set_win(bit side, logic value);
    if (side == N) WINN = value; else WINP = value;
  endtask

  task automatic set_open(bit side, logic value);
    if (side == N) OPENN = value; else OPENP = value;
  endtask

  task automatic set_held(bit side, logic value);
    if (side == N) HELDN = value; else HELDP = value;
  endtask

  // One window: the gate opens the switch 30 ns after the window rises and closes it 30 ns
  // after the window falls, and the hold comes 25 ns after the window falls and lasts 40 ns
  task automatic window(bit side, bit opens, bit decision, realtime width = 1900, bit held_pulse = 1'b0);
    latch_input = decision;
    fork
      begin
        set_win(side, 1'b1);
        #(width) set_win(side, 1'b0);
      end
      if (held_pulse) begin
        #2 set_held(side, 1'b1);
        #3 set_held(side, 1'b0);
      end
      if (opens) begin
        #30 set_open(side, 1'b1);
        #(width) set_open(side, 1'b0);
      end
      begin
        #(width + 25) set_held(side, 1'b1);
        #40 set_held(side, 1'b0);
      end
    join
  endtask

  // Count checks: the NMOS count is held from the falling edge, the PMOS count is read at the rising edge
  task automatic check_counts(bit n_seen, bit n_down, bit p_seen, bit p_down);
    int acc_before, step_n, step_p;

    at(11000);
    check($sformatf("NMOS count seen %b down %b, wanted %b %b", dut.dec_n_seen, dut.dec_n_down, n_seen, n_down),
           dut.dec_n_seen == n_seen && (!n_seen || dut.dec_n_down == n_down));
    check($sformatf("PMOS count seen %b down %b, wanted %b %b", dut.taken_p, dut.sign_p, p_seen, p_down),
           dut.taken_p == p_seen && (!p_seen || dut.sign_p == p_down));

    // At the floor gear every count moves the code by one fraction step
    acc_before = dut.integrator.now.acc;
    step_n = (n_seen && !n_down) ? 1 : -1;
    step_p = (p_seen && !p_down) ? 1 : -1;
    @(posedge CLK);
    #1;
    check($sformatf("integrator moved %0d, wanted %0d", int'(dut.integrator.now.acc) - acc_before, step_n + step_p),
           int'(dut.integrator.now.acc) == acc_before + step_n + step_p);
  endtask

  task automatic check_edges(int reln, int relp, int strobe);
    check($sformatf("RELN rose %0d times, wanted %0d", reln_rises, reln), reln_rises == reln);
    check($sformatf("RELP rose %0d times, wanted %0d", relp_rises, relp), relp_rises == relp);
    check($sformatf("STROBE rose %0d times, wanted %0d", strobe_rises, strobe), strobe_rises == strobe);
  endtask

  // Normal windows: both signs on both sides
  task automatic normal_case(bit n_down, bit p_down);
    begin_case($sformatf("normal windows, NMOS sign %b, PMOS sign %b", n_down, p_down));
    fork
      begin
        at(3100);
        window(N, 1'b1, n_down);
      end
      begin
        at(3101);
        check("RELN follows WINN", RELN === 1'b1 && RELP === 1'b0);
        at(3100 + 1900 + 24);
        check("no strobe before the hold", STROBE === 1'b0);
        at(3100 + 1900 + 25.1);
        check("strobe at the hold", STROBE === 1'b1);
        at(3100 + 1900 + 27.1);
        check("decision captured at DONE", dut.sign_n === n_down && dut.taken_n === 1'b1);
        check("STROBE and RELN drop at DONE", STROBE === 1'b0 && RELN === 1'b0);
      end
      begin
        at(7100);
        window(P, 1'b1, p_down);
      end
      begin
        at(7100 + 1900 + 27.1);
        check("PMOS decision captured", dut.sign_p === p_down && dut.taken_p === 1'b1);
        check("STROBE and RELP drop at DONE", STROBE === 1'b0 && RELP === 1'b0);
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b1, n_down, 1'b1, p_down);
    end_case();
  endtask

  initial begin
    // Reset, then wake through the first charge
    $display("reset and first wake");
    #10 RST_N = 1'b0;
    #100;
    if ({RELN, RELP, STROBE} !== 3'b000) begin
      failed++;
      $display("FAIL  outputs after reset: RELN %b RELP %b STROBE %b", RELN, RELP, STROBE);
    end
    RST_N = 1'b1;
    EN = 1'b1;

    // Windows while RUN is low during the wake
    begin_case("windows while RUN is low during the wake");
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b1, 1900, 1'b1);
      end
      begin
        at(7100);
        window(P, 1'b1, 1'b0, 1900, 1'b1);
      end
    join
    check("RUN low", RUN === 1'b0);
    check_edges(0, 0, 0);
    end_case();

    wait (dut.count_en === 1'b1);

    // Both signs on both sides
    normal_case(1'b1, 1'b0);
    normal_case(1'b0, 1'b1);
    normal_case(1'b1, 1'b1);
    normal_case(1'b0, 1'b0);

    // Second window in the same half-cycle, as from a re-crossing 80 ns after closure
    begin_case("double window, only the first decision counts");
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b1);
        at(3100 + 1900 + 80);
        window(N, 1'b1, 1'b0, 300);
      end
      begin
        at(7100);
        window(P, 1'b1, 1'b0);
        at(7100 + 1900 + 80);
        window(P, 1'b1, 1'b1, 300);
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b1, 1'b1, 1'b1, 1'b0);
    end_case();

    // Window shorter than the gate path: the replica still holds, the switch never opens
    begin_case("short window without OPEN is not strobed and counts as not seen");
    fork
      begin
        at(3100);
        window(N, 1'b0, 1'b0, 10);
      end
      begin
        at(3100 + 10 + 26);
        check("no strobe after the hold", STROBE === 1'b0);
        check("RELN stays released until the count edge", RELN === 1'b1);
        at(7999);
        check("RELN released just before the count edge", RELN === 1'b1);
        at(8000.1);
        check("RELN back in reset at the count edge", RELN === 1'b0);
      end
      begin
        at(7100);
        window(P, 1'b0, 1'b0, 10);
      end
    join
    check_edges(1, 1, 0);
    check_counts(1'b0, 1'b0, 1'b0, 1'b0);
    end_case();

    // A short window and then a full one: the first capture of the half-cycle counts
    begin_case("short window then a full one in the same half-cycle");
    fork
      begin
        at(3000);
        window(N, 1'b0, 1'b0, 10);
        at(3200);
        window(N, 1'b1, 1'b0, 1700);
      end
      begin
        at(7000);
        window(P, 1'b0, 1'b1, 10);
        at(7200);
        window(P, 1'b1, 1'b1, 1700);
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b1, 1'b0, 1'b1, 1'b1);
    end_case();

    // SIGN moves after the capture and rests inverted through the count edges
    begin_case("glitches on SIGN between capture and count");
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b0);
      end
      begin
        at(3100 + 1900 + 40);
        repeat (4) #100 SIGN = ~SIGN;
        SIGN = 1'b1;
        at(7100);
        window(P, 1'b1, 1'b1);
      end
      begin
        at(7100 + 1900 + 40);
        repeat (5) #100 SIGN = ~SIGN;
        SIGN = 1'b0;
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b1, 1'b0, 1'b1, 1'b1);
    end_case();

    // Hold pulse right after the release, before the switch opens
    begin_case("hold pulse after the release does not strobe");
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b1, 1900, 1'b1);
      end
      begin
        at(3100 + 3);
        check("HELDN pulse seen by the logic", HELDN === 1'b1);
        check("no strobe on the pulse", STROBE === 1'b0);
        at(3100 + 1900 + 25.1);
        check("strobe at the real hold", STROBE === 1'b1);
      end
      begin
        at(7100);
        window(P, 1'b1, 1'b0, 1900, 1'b1);
      end
      begin
        at(7100 + 3);
        check("no strobe on the PMOS pulse", STROBE === 1'b0);
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b1, 1'b1, 1'b1, 1'b0);
    end_case();

    // The latch never decides in the NMOS window
    begin_case("no DONE before the count edge");
    latch_dead = 1'b1;
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b0);
      end
      begin
        at(6000);
        latch_dead = 1'b0;
        at(7999);
        check("RELN and STROBE held until the count edge", RELN === 1'b1 && STROBE === 1'b1);
        at(8000.1);
        check("RELN and STROBE dropped at the count edge", RELN === 1'b0 && STROBE === 1'b0);
      end
      begin
        at(7100);
        window(P, 1'b1, 1'b0);
      end
    join
    check_edges(1, 1, 2);
    check_counts(1'b0, 1'b0, 1'b1, 1'b0);
    end_case();

    // Power-down at a rising edge inside an armed window
    begin_case("RELx and STROBE low with RUN low");
    fork
      begin
        at(3100);
        window(N, 1'b1, 1'b1);
      end
      begin
        at(3500);
        EN = 1'b0;
        at(3999);
        check("RELN released before power-down", RELN === 1'b1);
        at(4000.1);
        check("RUN low at the rising edge", RUN === 1'b0);
        check("RELN dropped with RUN", RELN === 1'b0);
      end
      begin
        at(7100);
        window(P, 1'b1, 1'b0, 1900, 1'b1);
      end
      begin
        at(11100);
        window(N, 1'b1, 1'b1, 1900, 1'b1);
      end
    join
    check("RELx and STROBE stay low", {RELN, RELP, STROBE} === 3'b000);
    check_edges(1, 0, 0);
    EN = 1'b1;
    end_case();

    // Wake again and count
    wait (dut.count_en === 1'b1);
    normal_case(1'b0, 1'b1);

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic cases failed");
    $finish;
  end

endmodule
