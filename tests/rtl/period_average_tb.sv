`timescale 1ns/1ps

module period_average_tb;

  logic       rst_n = 1'b1;
  logic       ckr = 1'b0;
  logic [4:0] half_period = '0;
  logic       half_high = 1'b0;
  logic       half_valid = 1'b0;
  logic       restart = 1'b0;
  logic [9:0] average;
  logic       average_new;
  logic       average_valid;

  `include "check.svh"
  int seed = 11;

  // reference block: half periods taken so far and the outputs they lead to
  int highs[$];
  int lows[$];
  int want_average = 0;
  bit want_new = 1'b0;
  bit want_valid = 1'b0;
  bit high_first = 1'b0;
  int cycles = 0;
  int blocks_high_first = 0;
  int blocks_low_first = 0;

  period_average dut (.rst_n, .ckr, .half_period, .half_high, .half_valid, .restart, .average, .average_new,
                      .average_valid);

  always #10 ckr = ~ckr;

  function automatic int total(input logic high);
    int sum = 0;
    if (high)
      foreach (highs[i]) sum += highs[i];
    else
      foreach (lows[i]) sum += lows[i];
    return sum;
  endfunction

  // one ckr cycle: drive, clock, compare with the reference
  task automatic cycle(input logic valid, input logic high, input int value, input logic clear = 1'b0);
    logic full;
    @(negedge ckr);
    half_valid  = valid;
    half_high   = high;
    half_period = 5'(value);
    restart     = clear;
    @(posedge ckr);
    cycles++;

    // a full block is published on the next edge, and the sample of that cycle is not taken
    full     = highs.size() == 8 && lows.size() == 8;
    want_new = full && !clear;
    if (want_new) begin
      want_average = 2 * (total(1'b1) + total(1'b0));
      want_valid   = 1'b1;
      if (high_first) blocks_high_first++;
      else blocks_low_first++;
    end
    if (full || clear) begin
      highs.delete();
      lows.delete();
    end else if (valid && (high ? highs.size() : lows.size()) < 8) begin
      if (highs.size() == 0 && lows.size() == 0)
        high_first = high;
      if (high) highs.push_back(value);
      else lows.push_back(value);
    end

    #1 check($sformatf("cycle %0d: average %0d new %b valid %b, want %0d %b %b", cycles, average, average_new,
                       average_valid, want_average, want_new, want_valid),
             average === 10'(want_average) && average_new === want_new && average_valid === want_valid);
  endtask

  task automatic run(input logic high, input int value, input int count);
    repeat (count)
      cycle(1'b1, high, value);
  endtask

  task automatic pairs(input int high_value, input int low_value, input int count);
    repeat (count) begin
      cycle(1'b1, 1'b1, high_value);
      cycle(1'b1, 1'b0, low_value);
    end
  endtask

  task automatic idle();
    cycle(1'b0, 1'(($urandom(seed))), $urandom(seed) % 32);
  endtask

  // the cycle after a block fills publishes it
  task automatic published(input string name, input int value);
    idle();
    check($sformatf("%s: average %0d want %0d", name, average, value),
          average_new && average_valid && average == 10'(value));
    idle();
    check($sformatf("%s: new for one cycle, average held", name), !average_new && average == 10'(value));
  endtask

  // between cycles, so that no edge sees stale inputs
  task automatic reset_pulse();
    #2 rst_n = 1'b0;
    #1 check($sformatf("reset: average %0d new %b valid %b", average, average_new, average_valid),
             average === 10'd0 && average_new === 1'b0 && average_valid === 1'b0);
    highs.delete();
    lows.delete();
    want_average = 0;
    want_new     = 1'b0;
    want_valid   = 1'b0;
    #1 rst_n = 1'b1;
  endtask

  initial begin
    int   value;
    int   mean_high;
    int   mean_low;
    logic kind;

    #1 rst_n = 1'b0;
    #5 check("reset value", average === 10'd0 && average_new === 1'b0 && average_valid === 1'b0);
    rst_n = 1'b1;

    // a restart before the first block leaves the output invalid
    pairs(20, 20, 7);
    run(1'b1, 20, 1);
    cycle(1'b1, 1'b0, 20, 1'b1);
    idle();
    check("no block after a restart", !average_valid && !average_new);

    // highs of 9 steps and lows of 6: 240, not 120, 480, 288 or 192
    pairs(9, 6, 8);
    check("full block not yet published", !average_valid && !average_new);
    published("9 high, 6 low", 240);

    // extra samples of one kind wait for the other, in both orders
    run(1'b0, 5, 8);
    run(1'b0, 30, 4);
    run(1'b1, 11, 8);
    published("8 low of 5 then 4 of 30, 8 high of 11", 256);
    run(1'b1, 9, 8);
    run(1'b1, 2, 4);
    run(1'b0, 8, 8);
    published("8 high of 9 then 4 of 2, 8 low of 8", 272);

    // the sample in the publishing cycle is not taken: 31 would give 284
    pairs(9, 6, 8);
    cycle(1'b1, 1'b1, 31);
    check("publishing cycle", average_new && average == 10'd240);
    pairs(9, 6, 8);
    published("block after the publishing cycle", 240);

    // slow end: 28 steps at fcw 9 from the untrimmed fast-corner step, and the widest sums
    pairs(14, 14, 8);
    published("28-step period", 448);
    pairs(15, 13, 8);
    published("28-step period, 15 high and 13 low", 448);
    pairs(31, 31, 8);
    published("31 and 31", 992);

    // a restart clears the running block and ignores its own sample, and keeps the output
    run(1'b1, 20, 8);
    run(1'b0, 20, 5);
    cycle(1'b1, 1'b1, 31, 1'b1);
    check("restart keeps average and valid", average_valid && !average_new && average == 10'd992);
    pairs(9, 6, 8);
    published("block after a restart", 240);

    // a block that fills as restart is high is dropped
    pairs(14, 14, 8);
    cycle(1'b0, 1'b0, 0, 1'b1);
    check("block dropped by restart", average_valid && !average_new && average == 10'd240);
    idle();
    check("dropped block stays dropped", !average_new && average == 10'd240);
    pairs(15, 13, 8);
    published("block after a dropped one", 448);

    // reset in the middle of a block
    run(1'b1, 31, 8);
    run(1'b0, 31, 4);
    reset_pulse();
    pairs(9, 6, 7);
    run(1'b1, 9, 1);
    check("partial block after reset", !average_valid);
    run(1'b0, 6, 1);
    published("first block after reset", 240);

    // seeded runs of each kind in turn, with invalid samples and a rare restart
    kind = 1'($urandom(seed));
    for (int segment = 0; segment < 600; segment++) begin
      if (segment % 40 == 0) begin
        mean_high = 3 + $urandom(seed) % 26;
        mean_low  = 3 + $urandom(seed) % 26;
      end
      repeat (1 + $urandom(seed) % 12) begin
        value = (kind ? mean_high : mean_low) + $urandom(seed) % 7 - 3;
        value = value < 0 ? 0 : value > 31 ? 31 : value;
        if ($urandom(seed) % 5 == 0)
          cycle(1'b0, 1'($urandom(seed)), $urandom(seed) % 32, $urandom(seed) % 150 == 0);
        else
          cycle(1'b1, kind, value, $urandom(seed) % 150 == 0);
      end
      kind = !kind;
    end
    check($sformatf("random blocks: %0d began high, %0d began low", blocks_high_first, blocks_low_first),
          blocks_high_first > 20 && blocks_low_first > 20);

    $display("period average: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "period average bench failed");
    $finish;
  end

endmodule
