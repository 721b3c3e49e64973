`timescale 1ns/1ps

module divider_unit_tb;

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [15:0] divisor = '0;
  logic [15:0] remainder_start = '0;
  logic [17:0] bits_start = '0;
  logic [3:0]  rounds = '0;
  logic [17:0] quotient;
  logic        done;

  `include "check.svh"
  int seed = 23;

  divider_unit dut (.ckr, .rst_n, .start, .divisor, .remainder_start, .bits_start, .rounds, .quotient, .done);

  always #10 ckr = ~ckr;

  function automatic longint floor_quotient(input longint by, input longint high, input longint low_bits,
                                            input int count);
    return ((high << (2 * count)) + (low_bits >> (18 - 2 * count))) / by;
  endfunction

  function automatic longint result(input int count);
    return longint'(quotient) & ((longint'(1) << (2 * count)) - 1);
  endfunction

  // start is high for one cycle, and then the operands change as they do when the next job is queued
  task automatic launch(input int by, input int high, input int low_bits, input int count);
    @(negedge ckr);
    start           = 1'b1;
    divisor         = 16'(by);
    remainder_start = 16'(high);
    bits_start      = 18'(low_bits);
    rounds          = 4'(count);
    @(negedge ckr);
    start           = 1'b0;
    divisor         = 16'($urandom(seed));
    remainder_start = 16'($urandom(seed));
    bits_start      = 18'($urandom(seed));
    rounds          = 4'($urandom(seed));
  endtask

  // returns in the cycle where done is expected
  task automatic run(input string name, input int by, input int high, input int low_bits, input int count,
                     input longint want);
    logic early;
    early = 1'b0;
    launch(by, high, low_bits, count);
    for (int cycle = 1; cycle <= count; cycle++) begin
      @(posedge ckr);
      #1 if (cycle < count) early |= done;
    end
    check($sformatf("%s: done %0d cycles after start", name, count), !early && done);
    check($sformatf("%s: got %0d want %0d", name, result(count), want), result(count) == want);
  endtask

  task automatic divide(input string name, input int by, input int high, input int low_bits, input int count,
                        input longint want);
    run(name, by, high, low_bits, count, want);
    @(posedge ckr);
    #1 check($sformatf("%s: done for one cycle, quotient held", name), !done && result(count) == want);
  endtask

  task automatic idle(input string name, input int cycles, input logic [17:0] held);
    logic seen;
    seen = 1'b0;
    repeat (cycles) begin
      @(posedge ckr);
      #1 seen |= done;
    end
    check($sformatf("%s: no done in %0d cycles", name, cycles), !seen);
    check($sformatf("%s: quotient %h want %h", name, quotient, held), quotient === held);
  endtask

  initial begin
    int     by;
    int     high;
    int     low_bits;
    int     count;
    int     width;
    longint want;

    #1 rst_n = 1'b0;
    #5 check("reset value", done === 1'b0 && quotient === 18'h0);
    rst_n = 1'b1;

    // sum bounds and tau scale of TRIM at fcw 9 and 12 with the 1/16 sweep, and 10 where they divide exactly
    divide("819200 / 2288", 2288, 800, 0, 5, 358);
    divide("819200 / 2256", 2256, 800, 0, 5, 363);
    divide("819200 / 2560", 2560, 800, 0, 5, 320);
    divide("819200 / 3120", 3120, 800, 0, 5, 262);
    divide("ceil(655360 / 2288)", 2288, 640 + (2287 >> 10), (2287 & 1023) << 8, 5, 287);
    divide("ceil(655360 / 2560)", 2560, 640 + (2559 >> 10), (2559 & 1023) << 8, 5, 256);
    divide("ceil(655360 / 3088)", 3088, 640 + (3087 >> 10), (3087 & 1023) << 8, 5, 213);
    divide("81920000 / 2288", 2288, 1250, 0, 8, 35804);
    divide("81920000 / 2560", 2560, 1250, 0, 8, 32000);
    divide("81920000 / 3120", 3120, 1250, 0, 8, 26256);

    // tau, and its saturated form where it would not fit 8 bits
    divide("tau 35804 / 240", 240, 35804 >> 8, (35804 & 255) << 10, 4, 149);
    divide("tau 35804 / 100 saturated", 100, 99, 18'h3fc00, 4, 255);

    // t_v at fcw from the swept ratio, 3/16 at fcw 9
    divide("729 * 256 / 2304", 2304, 729 >> 2, (729 & 3) << 16, 5, 81);

    // held reciprocal from 8 steps to the top of tv_held
    divide("2^25 / 5434", 5434, 2048, 0, 7, 6174);
    divide("2^25 / 2049", 2049, 2048, 0, 7, 16376);
    divide("2^25 / 16383", 16383, 2048, 0, 7, 2048);

    // fcw step limit C(rho) / 256 t_v
    divide("226492 / 5434", 5434, 226492 >> 8, (226492 & 255) << 10, 4, 41);
    divide("226492 / 2049", 2049, 226492 >> 8, (226492 & 255) << 10, 4, 110);
    divide("47710 / 3000", 3000, 47710 >> 8, (47710 & 255) << 10, 4, 15);
    divide("13107 / 16383", 16383, 13107 >> 8, (13107 & 255) << 10, 4, 0);

    // gain results at the nominal and the accepted ends of D and E
    divide("1003 * 128 / 4487", 4487, 1003 >> 3, (1003 & 7) << 15, 5, 28);
    divide("21626880 / 3720", 3720, 330, 0, 8, 5813);
    divide("21626880 / 345", 345, 330, 0, 8, 62686);
    divide("21626880 / 25952", 25952, 330, 0, 8, 833);
    divide("129024 / 4800", 4800, 31, 18'h20000, 6, 26);
    divide("129024 / 5813", 5813, 31, 18'h20000, 6, 22);
    divide("129024 / 32", 32, 31, 18'h20000, 6, 4032);
    divide("31860 * 64 / 4487", 4487, 31860 >> 6, (31860 & 63) << 12, 6, 454);
    divide("3244032 / 1408", 1408, 49, 18'h20000, 8, 2304);
    divide("3244032 / 50", 50, 49, 18'h20000, 8, 64880);
    divide("3244032 / 65535", 65535, 49, 18'h20000, 8, 49);

    // running reciprocal
    divide("2^20 / 448", 448, 4, 0, 9, 2340);
    divide("2^20 / 240", 240, 4, 0, 9, 4369);
    divide("2^20 / 16", 16, 4, 0, 9, 65536);
    divide("2^20 / 992", 992, 4, 0, 9, 1057);

    // widest operands: the 17-bit compare and an all-ones quotient
    divide("all ones / 65535", 65535, 65534, 18'h3ffff, 9, 18'h3ffff);
    divide("all ones / 1", 1, 0, 18'h3ffff, 9, 18'h3ffff);
    divide("0 / 65535", 65535, 0, 0, 9, 0);
    divide("2^33 - 1 / 32768", 32768, 32767, 18'h3ffff, 9, 18'h3ffff);

    // a start in the done cycle, as the sequencer issues its next job
    run("back to back, first", 240, 35804 >> 8, (35804 & 255) << 10, 4, 149);
    divide("back to back, second", 448, 4, 0, 9, 2340);

    // a start that interrupts a running division counts its own rounds
    launch(5434, 2048, 0, 7);
    repeat (3) @(posedge ckr);
    #1 check("interrupted division not done", !done);
    divide("interrupting 819200 / 2288", 2288, 800, 0, 5, 358);

    // rounds = 0 loads the operands and never signals done, also over a running division
    launch(3720, 330, 18'h2aaaa, 0);
    idle("rounds 0", 16, 18'h2aaaa);
    launch(5434, 2048, 0, 7);
    repeat (2) @(posedge ckr);
    launch(3720, 330, 18'h15555, 0);
    idle("rounds 0 over a division", 16, 18'h15555);
    divide("after rounds 0", 3720, 330, 0, 8, 5813);

    // reset in the middle of a division
    launch(5434, 2048, 0, 7);
    @(posedge ckr);
    #3 rst_n = 1'b0;
    #1 check("reset during a division", done === 1'b0 && quotient === 18'h0);
    rst_n = 1'b1;
    idle("after reset", 12, 18'h0);

    // seeded random set against floor(N / D), divisors of every width
    for (int n = 0; n < 600; n++) begin
      width    = 1 + $urandom(seed) % 16;
      by       = (1 << (width - 1)) | ($urandom(seed) & ((1 << (width - 1)) - 1));
      count    = 1 + $urandom(seed) % 9;
      high     = (n % 4 == 0) ? by - 1 - $urandom(seed) % (by < 4 ? by : 4) : $urandom(seed) % by;
      low_bits = $urandom(seed) & 18'h3ffff;
      want     = floor_quotient(by, high, low_bits, count);
      divide($sformatf("random %0d: (%0d, %h) / %0d in %0d rounds", n, high, low_bits, by, count),
             by, high, low_bits, count, want);
    end

    $display("divider: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "divider bench failed");
    $finish;
  end

endmodule
