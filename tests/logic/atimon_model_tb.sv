// Self-checking bench of the calibration logic around the real-number model of the analog core.
`timescale 1ns / 1ps

module atimon_model_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b1;
  logic [5:0] trim;
  logic half, cal, run, ready, flag, dec, gclk;

  atimon_model dut (.*);

  always #500 clk = ~clk;

  localparam real Lsb = 1.6e-3;  // per V of VDD
  localparam real Half = 0.8e-3;
  localparam real Wake = 1.8;
  localparam int ReadyFalls = 2 + 72 + 1 + 9 + 1;  // synchroniser, wait, sign, magnitude, first decision

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  // EXPECTED CODE
  // Found by trying every code, not by a search: the positive array keeps the
  // largest code whose shift, less the half step, stays below the offset, and
  // the negative array the largest whose shift, plus the half step, stays at
  // or above it.
  function automatic int expected_code(input real offset);
    int best;
    best = 0;
    if (offset > 0.0) begin
      for (int code = 1; code < 32; code++) if (Wake * (code * Lsb - Half) < offset) best = code;
      return best;
    end
    for (int code = 1; code < 32; code++) if (Wake * (Half - code * Lsb) >= offset) best = code;
    return -best;
  endfunction

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  // FLIPPED DECISIONS
  // Firings of the search are counted from the sign cycle (1): bits 4, 3 and 2
  // take one firing each (2 to 4), bits 1 and 0 three each (5 to 7, 8 to 10).
  // A firing listed in flip has its decision inverted, as noise would.
  int firing;
  bit flip[1:10];

  always @(posedge gclk)
    if (run && cal) begin
      firing++;
      if (firing <= 10 && flip[firing]) #1 dut.core.dec = ~dut.core.dec;
    end

  // WAKE
  // EN rises 200 ns after a clock fall, as in the monitor deck, and the
  // clock's falls are counted until READY.
  int falls;

  task automatic wake(input real offset, input real supply);
    en = 1'b0;
    pd = 1'b1;
    dut.core.vdd = supply;
    dut.core.offset_wake = offset;
    dut.core.offset_trip = offset;
    repeat (2) @(negedge clk);
    #200 en = 1'b1;
    pd = 1'b0;
    falls = 0;
    firing = 0;
    while (!ready && falls < 200) begin
      @(negedge clk);
      #1 falls++;
      if (!ready) check(!flag, "FLAG high before READY");
    end
  endtask

  task automatic expect_wake(input real offset, input string name);
    int code;
    wake(offset, Wake);
    code = signed_code(trim);
    check(ready, {name, ": READY never rose"});
    check(falls == ReadyFalls, $sformatf("%s: READY after %0d falls, expected %0d", name, falls, ReadyFalls));
    check(code == expected_code(offset),
          $sformatf("%s: code %0d for %.2f mV, expected %0d", name, code, 1e3 * offset, expected_code(offset)));
    check(!cal && !half, {name, ": CAL or HALF still high in normal mode"});
  endtask

  real span;
  bit drop[2] = '{1'b1, 1'b0};  // EN low, then PD high

  initial begin
    dut.core.vref = 0.144;
    dut.core.vref_noise = 0.0;
    dut.core.ratio = 0.0888;
    dut.core.lsb_positive = Lsb;
    dut.core.lsb_negative = Lsb;
    dut.core.half_down = Half;
    dut.core.half_up = Half;
    dut.core.vdd_wake = Wake;
    dut.core.vdd_trip = Wake;

    // CODES OF BOTH SIGNS
    expect_wake(7.0e-3, "offset +7 mV");
    expect_wake(-7.0e-3, "offset -7 mV");
    expect_wake(0.3e-3, "offset +0.3 mV");
    expect_wake(-0.3e-3, "offset -0.3 mV");
    expect_wake(23.1e-3, "offset +23.1 mV");
    expect_wake(-40.2e-3, "offset -40.2 mV");

    // BOUNDARIES OF THE TRIM SPAN
    // The last code step lies from 30 to 31 LSB less the half step; just
    // inside it the search ends on 30 or 31, just outside it stays at 31.
    span = Wake * (31 * Lsb - Half);
    expect_wake(span - 0.2e-3, "just inside the positive span");
    expect_wake(span + 0.2e-3, "just outside the positive span");
    expect_wake(-span + 0.2e-3, "just inside the negative span");
    expect_wake(-span - 0.2e-3, "just outside the negative span");

    // MAJORITY OF THREE ON BITS 1 AND 0
    // One flipped firing of the last two bits leaves the code alone, two of
    // bit 0's three move it by one step, and a flip of bit 2's single firing
    // moves it too.
    foreach (flip[i]) flip[i] = 1'b0;
    for (int index = 5; index <= 10; index++) begin
      flip[index] = 1'b1;
      expect_wake(7.0e-3, $sformatf("offset +7 mV, firing %0d flipped", index));
      expect_wake(-7.0e-3, $sformatf("offset -7 mV, firing %0d flipped", index));
      flip[index] = 1'b0;
    end
    flip[8] = 1'b1;
    flip[9] = 1'b1;
    wake(7.0e-3, Wake);
    check(signed_code(trim) - expected_code(7.0e-3) == 1 || signed_code(trim) - expected_code(7.0e-3) == -1,
          $sformatf("offset +7 mV, firings 8 and 9 flipped: code %0d, expected %0d plus or minus 1",
                    signed_code(trim), expected_code(7.0e-3)));
    flip[8] = 1'b0;
    flip[9] = 1'b0;
    flip[4] = 1'b1;
    wake(7.0e-3, Wake);
    check(signed_code(trim) != expected_code(7.0e-3),
          $sformatf("offset +7 mV, firing 4 flipped: code %0d, the unflipped code", signed_code(trim)));
    flip[4] = 1'b0;

    // SATURATION AT THE END CODES
    wake(0.2, Wake);
    check(signed_code(trim) == 31, $sformatf("offset +200 mV: code %0d, expected 31", signed_code(trim)));
    wake(-0.2, Wake);
    check(signed_code(trim) == -31, $sformatf("offset -200 mV: code %0d, expected -31", signed_code(trim)));

    // FLAG IN NORMAL MODE
    // With no offset the trip is VREF / ratio, 1.6216 V. FLAG takes the
    // decision of each clock rise on the fall that follows it.
    wake(0.0, 1.8);
    check(ready && !flag, "FLAG high after a wake at 1.8 V");
    dut.core.vdd = 1.60;
    @(posedge clk);
    check(!flag, "FLAG set before the decision at 1.60 V was taken");
    @(negedge clk);
    #1 check(flag, "FLAG clear at 1.60 V");
    dut.core.vdd = 1.64;
    repeat (2) @(negedge clk);
    #1 check(!flag, "FLAG still set at 1.64 V");
    check(ready, "READY fell in normal mode");
    wake(0.0, 1.45);
    check(ready && flag, "FLAG clear with READY after a wake at 1.45 V");

    // EN LOW AND PD HIGH IN THE MIDDLE OF A SEARCH
    foreach (drop[i]) begin
      wake(0.0, Wake);
      en = 1'b0;
      pd = 1'b1;
      repeat (2) @(negedge clk);
      #200 en = 1'b1;
      pd = 1'b0;
      falls = 0;
      repeat (2 + 72 + 3) begin
        @(negedge clk);
        #1 falls++;
      end
      check(cal && !ready && run, "not in the magnitude cycles before the interruption");
      if (drop[i]) en = 1'b0;
      else pd = 1'b1;
      #1 check(trim == 6'd0 && cal && !run && !ready && !flag && !half,
               $sformatf("%s during the search left trim %b cal %b run %b ready %b flag %b",
                         drop[i] ? "EN low" : "PD high", trim, cal, run, ready, flag));
      repeat (3) @(negedge clk);
      #1 check(trim == 6'd0 && !run && !ready, "the logic moved while held in reset");
      expect_wake(-9.5e-3, drop[i] ? "wake after EN low" : "wake after PD high");
    end

    $display("logic failures = %0d", failures);
    $finish;
  end

endmodule
