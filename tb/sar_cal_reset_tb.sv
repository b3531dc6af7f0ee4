`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam int N_START  = 16;
  localparam int N_SETTLE = 8;
  localparam int TIMEOUT  = 4 * (N_START + 6 * (N_SETTLE + 2));
  localparam int HOLD_LOW = 6;

  // DUT
  // en and comp are known from the start, and every register of sar_cal starts unknown.
  logic       clk  = 1'b0;
  logic       en   = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code;
  logic       round;
  logic       strobe;
  logic       done;

  sar_cal #(.N_START(N_START), .N_SETTLE(N_SETTLE)) dut (.*);

  // 100 MHz
  always #5 clk = ~clk;

  // COMPARATOR
  // comp is high when the code is above the target, as the loop gives it
  int target = 20;

  always @(posedge strobe) comp <= #2 (int'(code) > target);

  // COUNTING
  int unknowns = 0;
  bit counting = 1'b0;

  function automatic int unknown_bits();
    logic [8:0] outputs;
    int         count;

    outputs = {code, round, strobe, done};
    count   = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(string when);
    int count;

    count    = unknown_bits();
    unknowns = unknowns + count;
    if (count != 0)
      $display("%0d ns, %s: %0d unknown bits (code %b round %b strobe %b done %b)",
               $time, when, count, code, round, strobe, done);
  endtask

  always @(negedge clk) if (counting) sample("running");

  // STEPS
  // en changes at falling edges, half a clock away from the edges that move the state.
  task automatic hold_low(int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  function automatic bit in_state(string name, bit retry);
    return dut.run === 1'b1 && dut.state.name() == name && dut.retried === retry;
  endfunction

  task automatic drop_in(string name, bit retry, int loop_target);
    int    waited;
    string label;

    waited = 0;
    if (retry) label = {name, " during the retry"};
    else       label = name;
    target = loop_target;
    en     = 1'b1;
    while (!in_state(name, retry)) begin
      @(negedge clk);
      waited++;
      if (waited > TIMEOUT)
        $fatal(1, "the search never reached %s within %0d clocks", label, TIMEOUT);
    end

    // the asynchronous reset must clear the outputs before the next clock edge
    #2;
    en = 1'b0;
    #1;
    sample({"just after en fell in ", label});
    $display("en dropped in %s after %0d clocks, %0d unknown bits so far", label, waited, unknowns);
    hold_low(HOLD_LOW);
  endtask

  // CASES
  initial begin
    #1;
    if (unknown_bits() != 9) $fatal(1, "the outputs are not unknown at power-up, so the test would show nothing");

    // power-up with en low
    // en has no edge here, so the simulator applies the reset at the first clock edge.
    repeat (2) @(posedge clk);
    #1;
    counting = 1'b1;
    sample("two clocks after power-up");
    hold_low(HOLD_LOW);
    $display("power-up with en low, %0d unknown bits", unknowns);

    // a search that finishes at code 20, then one that halts at 63
    drop_in("WAITING", 1'b0, 20);
    drop_in("SETTLING", 1'b0, 20);
    drop_in("STROBING", 1'b0, 20);
    drop_in("READING", 1'b0, 20);
    drop_in("FINISHED", 1'b0, 20);
    drop_in("WAITING", 1'b1, 70);
    drop_in("SETTLING", 1'b1, 70);
    drop_in("HALTED", 1'b1, 70);

    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
