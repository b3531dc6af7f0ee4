`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int N_START       = 16;
  localparam int N_SETTLE      = 8;
  localparam int BIT_CLOCKS    = N_SETTLE + 2;
  localparam int SEARCH_CLOCKS = N_START + 6 * BIT_CLOCKS;
  localparam int WINDOW        = 2 * SEARCH_CLOCKS + 48;  // a restarted search and its halt fit inside

  // DUT AND LOOP
  logic       clk;
  logic       en = 1'b0;
  logic       comp;
  logic [5:0] code;
  logic       round;
  logic       strobe;
  logic       done;

  real  quadrature_code      = 32.0;
  real  step_deg             = 0.4;
  real  gain_mv_per_deg      = 6.0;
  real  detector_offset_mv   = 0.0;
  real  comparator_offset_mv = 0.0;
  real  latch_delay_ns       = 0.5;
  logic oscillating          = 1'b1;

  sar_cal #(
    .N_START (N_START),
    .N_SETTLE(N_SETTLE)
  ) dut (
    .clk   (clk),
    .en    (en),
    .comp  (comp),
    .code  (code),
    .round (round),
    .strobe(strobe),
    .done  (done)
  );

  loop_model loop (
    .code                (code),
    .round               (round),
    .strobe              (strobe),
    .quadrature_code     (quadrature_code),
    .step_deg            (step_deg),
    .gain_mv_per_deg     (gain_mv_per_deg),
    .detector_offset_mv  (detector_offset_mv),
    .comparator_offset_mv(comparator_offset_mv),
    .latch_delay_ns      (latch_delay_ns),
    .oscillating         (oscillating),
    .comp                (comp)
  );

  // 100 MHz
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // Every rising edge of strobe is counted here, so a pulse shorter than a clock is seen too.
  int strobe_edges;
  initial begin
    strobe_edges = 0;
    forever @(posedge strobe) strobe_edges = strobe_edges + 1;
  end

  // CASE RECORDS
  string case_name;
  int    case_failures;
  int    failures = 0;
  bit    quiet = 1'b0;

  int    cycle;                   // rising clock edges since en rose
  int    strobe_edges_at_enable;
  int    strobe_cycles[$];
  int    round_rise_cycles[$];
  int    done_cycle;
  int    last_change_cycle;
  logic [5:0] code_before;
  logic  round_before;
  logic  strobe_before;
  logic  done_before;

  bit    hold_ok;                 // reset values while en is low
  bit    width_ok;                // strobe high for one clock
  bit    settle_ok;               // N_SETTLE clocks from a code or round change to strobe
  bit    round_ok;                // round high at every strobe
  bit    done_ok;                 // done stays, with round, strobe and code quiet

  // CHECKS
  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures      = failures + 1;
      case_failures = case_failures + 1;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  function automatic string cycles_text(int cycles[$]);
    string text = "";
    if (cycles.size() == 0) return "none";
    foreach (cycles[i]) text = {text, (i == 0) ? "" : " ", $sformatf("%0d", cycles[i])};
    return text;
  endfunction

  function automatic bit same_cycles(int got[$], int expected[$]);
    if (got.size() != expected.size()) return 1'b0;
    foreach (got[i]) if (got[i] != expected[i]) return 1'b0;
    return 1'b1;
  endfunction

  // OBSERVER
  // Outputs are read at the falling edge, half a clock after the edge that set them.
  function automatic void observe();
    if (!en) begin
      if (code != 6'd32 || round || strobe || done) hold_ok = 1'b0;
    end else begin
      if (strobe && !strobe_before) begin
        strobe_cycles.push_back(cycle);
        if (!round) round_ok = 1'b0;
        if (cycle - last_change_cycle < N_SETTLE) settle_ok = 1'b0;
      end
      if (strobe && strobe_before) width_ok = 1'b0;
      if (code != code_before || round != round_before) last_change_cycle = cycle;
      if (round && !round_before) round_rise_cycles.push_back(cycle);
      if (done && !done_before) done_cycle = cycle;
      if (!done && done_before) done_ok = 1'b0;
      if (done && (round || strobe)) done_ok = 1'b0;
      if (done && done_before && code != code_before) done_ok = 1'b0;
    end
    code_before   = code;
    round_before  = round;
    strobe_before = strobe;
    done_before   = done;
  endfunction

  // Each step ends at a falling edge, where en is changed.
  task automatic run_for(int clocks);
    repeat (clocks) begin
      @(posedge clk);
      if (en) cycle = cycle + 1;
      @(negedge clk);
      observe();
    end
  endtask

  task automatic enable();
    cycle                  = 0;
    strobe_edges_at_enable = strobe_edges;
    strobe_cycles.delete();
    round_rise_cycles.delete();
    done_cycle        = -1;
    last_change_cycle = 0;
    en                = 1'b1;
  endtask

  task automatic disable_for(int clocks);
    en = 1'b0;
    run_for(clocks);
  endtask

  task automatic set_loop(real quadrature, real detector_offset, real comparator_offset);
    quadrature_code      = quadrature;
    detector_offset_mv   = detector_offset;
    comparator_offset_mv = comparator_offset;
  endtask

  task automatic begin_case(string name);
    case_name       = name;
    case_failures   = 0;
    hold_ok         = 1'b1;
    width_ok        = 1'b1;
    settle_ok       = 1'b1;
    round_ok        = 1'b1;
    done_ok         = 1'b1;
    step_deg        = 0.4;
    gain_mv_per_deg = 6.0;
    latch_delay_ns  = 0.5;
    oscillating     = 1'b1;
  endtask

  task automatic end_case();
    check(hold_ok, "outputs left code 32 or went high while en was low");
    check(width_ok, "strobe high for more than one clock");
    check(settle_ok, $sformatf("strobe less than %0d clocks after a code or round change", N_SETTLE));
    check(round_ok, "strobe while round was low");
    check(done_ok, "done fell, or round, strobe or code moved while done was high");
    if (case_failures == 0) begin
      if (!quiet) $display("case %s pass", case_name);
    end else begin
      $display("case %s FAIL, %0d checks", case_name, case_failures);
    end
  endtask

  // en low now, checked before the next clock edge
  task automatic expect_reset_now(string when);
    #1;
    check(code == 6'd32, $sformatf("code %0d %s, expected 32", code, when));
    check(!round, $sformatf("round high %s", when));
    check(!strobe, $sformatf("strobe high %s", when));
    check(!done, $sformatf("done high %s", when));
  endtask

  // Outcome of the search that began at the last enable. attempts is 1, or 2 after a restart.
  task automatic expect_search(int expected_code, int attempts, bit expect_done);
    int expected_strobes[$];
    int expected_rounds[$];
    int expected_done_cycle;

    for (int attempt = 0; attempt < attempts; attempt++) begin
      expected_rounds.push_back(N_START + attempt * SEARCH_CLOCKS);
      for (int b = 0; b < 6; b++)
        expected_strobes.push_back(N_START + attempt * SEARCH_CLOCKS + N_SETTLE + b * BIT_CLOCKS);
    end
    expected_done_cycle = expect_done ? attempts * SEARCH_CLOCKS : -1;

    check(code == 6'(expected_code), $sformatf("code %0d, expected %0d", code, expected_code));
    check(done == expect_done, $sformatf("done %0b, expected %0b", done, expect_done));
    check(!round, "round still high");
    check(!strobe, "strobe still high");
    check(strobe_edges - strobe_edges_at_enable == 6 * attempts,
          $sformatf("%0d strobes, expected %0d", strobe_edges - strobe_edges_at_enable, 6 * attempts));
    check(same_cycles(strobe_cycles, expected_strobes),
          $sformatf("strobes at clocks %s, expected %s", cycles_text(strobe_cycles), cycles_text(expected_strobes)));
    check(same_cycles(round_rise_cycles, expected_rounds),
          $sformatf("round rose at clocks %s, expected %s", cycles_text(round_rise_cycles), cycles_text(expected_rounds)));
    check(done_cycle == expected_done_cycle,
          $sformatf("done rose at clock %0d, expected %0d (-1 is never)", done_cycle, expected_done_cycle));
  endtask

  task automatic search_case(string name, real quadrature, real detector_offset, real comparator_offset,
                             int expected_code, int attempts, bit expect_done);
    begin_case(name);
    set_loop(quadrature, detector_offset, comparator_offset);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(expected_code, attempts, expect_done);
    end_case();
  endtask

  // CASES
  initial begin
    int sweep_runs;
    int sweep_failed;

    // en low at start
    begin_case("en_low_start");
    set_loop(33.3, 0.0, 0.0);
    run_for(50);
    check(strobe_edges == 0, $sformatf("%0d strobes while en was low", strobe_edges));
    enable();
    run_for(WINDOW);
    expect_search(33, 1, 1'b1);
    end_case();

    // fractional quadrature, both rounding directions, small offsets
    // One code is 2.4 mV at 0.4 degrees and 6 mV per degree, so 0.3 mV moves the target an eighth of a code.
    search_case("q20p3_down", 20.3, 0.1, -0.2, 20, 1, 1'b1);
    search_case("q20p7_up", 20.7, -0.2, 0.1, 21, 1, 1'b1);
    search_case("q1p2_down", 1.2, 0.2, 0.1, 1, 1, 1'b1);
    search_case("q5p8_up", 5.8, -0.3, 0.0, 6, 1, 1'b1);
    search_case("q31p6_up", 31.6, 0.2, 0.2, 32, 1, 1'b1);
    search_case("q32p4_down", 32.4, -0.1, -0.1, 32, 1, 1'b1);
    search_case("q47p2_down", 47.2, 0.3, -0.3, 47, 1, 1'b1);
    search_case("q62p4_down", 62.4, -0.2, 0.0, 62, 1, 1'b1);

    // other steps and gains
    begin_case("q9p9_step0p3_gain5");
    step_deg        = 0.3;
    gain_mv_per_deg = 5.0;
    set_loop(9.9, 0.3, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(10, 1, 1'b1);
    end_case();

    begin_case("q40p1_step0p5_gain5");
    step_deg        = 0.5;
    gain_mv_per_deg = 5.0;
    set_loop(40.1, -0.3, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(40, 1, 1'b1);
    end_case();

    // offsets large enough to move the result a code
    search_case("offset_moves_up", 20.3, 0.8, 0.4, 21, 1, 1'b1);
    search_case("offset_moves_down", 20.7, -0.8, -0.4, 20, 1, 1'b1);

    // comp valid 15 ns after strobe rises
    begin_case("slow_latch");
    latch_delay_ns = 15.0;
    set_loop(20.7, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(21, 1, 1'b1);
    end_case();

    // beyond the trim range, and the rails themselves
    search_case("beyond_high", 70.0, 0.0, 0.0, 63, 2, 1'b0);
    search_case("beyond_low", -6.0, 0.0, 0.0, 0, 2, 1'b0);
    search_case("rail_low_q0p3", 0.3, 0.0, 0.0, 0, 2, 1'b0);
    search_case("rail_high_q62p8", 62.8, 0.0, 0.0, 63, 2, 1'b0);

    // dead oscillator, det at its offset alone
    begin_case("dead_positive_offset");
    oscillating = 1'b0;
    set_loop(20.3, 2.0, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(63, 2, 1'b0);
    end_case();

    begin_case("dead_negative_offset");
    oscillating = 1'b0;
    set_loop(20.3, -2.0, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(0, 2, 1'b0);
    end_case();

    // oscillator starts during the restart wait
    begin_case("late_oscillator");
    oscillating = 1'b0;
    set_loop(25.3, 0.3, 0.0);
    disable_for(4);
    enable();
    run_for(SEARCH_CLOCKS + 6);
    oscillating = 1'b1;
    run_for(WINDOW - SEARCH_CLOCKS - 6);
    expect_search(25, 2, 1'b1);
    end_case();

    // en dropped while a bit settles
    begin_case("en_drop_settle");
    set_loop(20.3, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(40);
    en = 1'b0;
    expect_reset_now("just after en fell");
    run_for(10);
    enable();
    run_for(WINDOW);
    expect_search(20, 1, 1'b1);
    end_case();

    // en dropped while strobe is high
    begin_case("en_drop_strobe");
    set_loop(44.7, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(N_START + N_SETTLE);
    check(strobe, "strobe not high when en was to fall");
    en = 1'b0;
    expect_reset_now("just after en fell");
    run_for(10);
    enable();
    run_for(WINDOW);
    expect_search(45, 1, 1'b1);
    end_case();

    // en dropped in the restart wait, so the next search gets its own restart
    begin_case("en_drop_retry");
    set_loop(70.0, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(SEARCH_CLOCKS + 8);
    en = 1'b0;
    expect_reset_now("just after en fell");
    run_for(10);
    enable();
    run_for(WINDOW);
    expect_search(63, 2, 1'b0);
    end_case();

    // en cycled after a halt, with the loop now in range
    begin_case("en_drop_halted");
    set_loop(-6.0, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(0, 2, 1'b0);
    en = 1'b0;
    expect_reset_now("just after en fell");
    run_for(10);
    set_loop(44.7, 0.0, 0.0);
    enable();
    run_for(WINDOW);
    expect_search(45, 1, 1'b1);
    end_case();

    // en cycled after done, with a new quadrature code
    begin_case("en_drop_done");
    set_loop(12.2, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(WINDOW);
    expect_search(12, 1, 1'b1);
    en = 1'b0;
    expect_reset_now("just after en fell");
    run_for(10);
    set_loop(50.6, 0.0, 0.0);
    enable();
    run_for(WINDOW);
    expect_search(51, 1, 1'b1);
    end_case();

    // en low for 2 ns between clock edges
    begin_case("en_glitch");
    set_loop(37.8, 0.0, 0.0);
    disable_for(4);
    enable();
    run_for(50);
    en = 1'b0;
    expect_reset_now("during a 2 ns low pulse on en");
    #1;
    enable();
    run_for(WINDOW);
    expect_search(38, 1, 1'b1);
    end_case();

    // SWEEP
    // Quadrature at k + 0.2 and k + 0.8 for every code the search may return, no offsets.
    quiet        = 1'b1;
    sweep_runs   = 0;
    sweep_failed = 0;
    for (int k = 0; k <= 61; k++) begin
      int failures_before;
      if (k >= 1) begin
        failures_before = failures;
        search_case($sformatf("sweep_q%0dp2", k), real'(k) + 0.2, 0.0, 0.0, k, 1, 1'b1);
        sweep_runs = sweep_runs + 1;
        if (failures != failures_before) sweep_failed = sweep_failed + 1;
      end
      failures_before = failures;
      search_case($sformatf("sweep_q%0dp8", k), real'(k) + 0.8, 0.0, 0.0, k + 1, 1, 1'b1);
      sweep_runs = sweep_runs + 1;
      if (failures != failures_before) sweep_failed = sweep_failed + 1;
    end
    $display("case sweep: %0d quadrature codes from 1.2 to 61.8, %0d failed", sweep_runs, sweep_failed);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
