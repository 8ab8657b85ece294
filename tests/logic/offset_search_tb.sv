// Known-answer test of the offset bench's searcher: an ideal comparator whose
// DEC is high while the code is below T. After the two end trials and nine
// bits the searcher's result is T - 1, and it tries T, the step above its
// result, then T - 1, then T again; at T = 512 the step above saturates at 511.
`timescale 1ns / 1ps

module offset_search_tb;
  logic clk = 1'b0;
  logic arm = 1'b0;
  logic dec;
  logic c8, c7, c6, c5, c4, c3, c2, c1, c0;
  wire [8:0] code = {c8, c7, c6, c5, c4, c3, c2, c1, c0};
  integer threshold;
  integer checks = 0;
  integer failures = 0;

  offset_search searcher (.*);

  always #500 clk = ~clk;
  assign dec = (code < threshold);

  task automatic expect_code(input integer wanted, input string what);
    checks = checks + 1;
    if (code !== wanted) begin
      failures = failures + 1;
      $display("FAIL threshold %0d: %s is %0d, expected %0d", threshold, what, code, wanted);
    end
  endtask

  initial begin
    for (threshold = 1; threshold <= 512; threshold = threshold + 1) begin
      if (!(threshold <= 3 || threshold >= 509 || threshold % 29 == 0)) continue;
      arm = 1'b0;
      repeat (2) @(negedge clk);
      #1 expect_code(0, "the code at rest");
      #199 arm = 1'b1;
      @(negedge clk);
      #1 expect_code(511, "the second trial");
      @(negedge clk);
      #1 expect_code(256, "the first bit");
      repeat (9) @(negedge clk);
      #1 expect_code(threshold > 511 ? 511 : threshold, "the step above");
      @(negedge clk);
      #1 expect_code(threshold - 1, "the result");
      @(negedge clk);
      #1 expect_code(threshold > 511 ? 511 : threshold, "the step above again");
    end
    $display("offset searcher: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "offset searcher failed");
    $finish;
  end
endmodule
