// Search, READY and FLAG of the calibration logic against an ideal comparator.
`timescale 1ns / 1ps

module atimon_cal_tb;

`ifdef GATES
  localparam int NWait = 72;  // the synthesised default
`else
  localparam int NWait = 12;
`endif
  localparam real Period = 1000.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b0;
  logic dec;
  logic [5:0] trim;
  logic half, cal, run, ready, flag;

  real offset_lsb;   // comparator offset in LSB
  real supply_lsb;   // divider output minus VREF in LSB, normal mode
  real shift_lsb;
  int failures = 0;
  int cases = 0;

`ifdef GATES
  atimon_cal dut (.*);
`else
  atimon_cal #(.N_WAIT(NWait)) dut (.*);
`endif

  always #(Period / 2) clk = ~clk;

  // IDEAL DIVIDER, DAC AND COMPARATOR
  always @* begin
    shift_lsb = (trim[5] ? 1.0 : -1.0) * real'(trim[4:0]);
    if (half) shift_lsb += trim[5] ? -0.5 : 0.5;
  end

  // DEC is resolved while the clock is high, from the inputs of that cycle
  always @(posedge clk)
    #(Period / 4) dec = (cal ? 0.0 : supply_lsb) + shift_lsb < offset_lsb;

  task automatic wake(input real offset, input real supply, output int cycles);
    en = 1'b0;
    offset_lsb = offset;
    supply_lsb = supply;
    repeat (2) @(negedge clk);
    #(Period / 8) en = 1'b1;
    cycles = 0;
    while (!ready && cycles < NWait + 20) begin
      @(negedge clk);
      #(Period / 4) cycles++;
    end
  endtask

  int cycles;
  real residual;
  real supply;

  initial begin
    // RESIDUAL OVER OFFSET, EIGHTHS OF AN LSB
    for (int step = -31 * 8; step <= 31 * 8; step++) begin
      wake(step / 8.0 + 0.01, 5.0, cycles);
      cases++;
      residual = offset_lsb - shift_lsb;
      if (residual > 0.5 || residual < -0.5 || half || cal || !run) begin
        failures++;
        $display("FAIL offset %0.3f LSB: trim %b residual %0.3f LSB", offset_lsb, trim, residual);
      end
      if (cycles != NWait + 2 + 1 + 9 + 1) begin
        failures++;
        $display("FAIL offset %0.3f LSB: READY after %0d cycles", offset_lsb, cycles);
      end
    end

    // FLAG VALID FROM THE READY EDGE, BOTH SUPPLY SIDES
    for (int side = 0; side < 2; side++) begin
      supply = side == 0 ? -4.0 : 4.0;
      wake(0.3, supply, cycles);
      cases++;
      if (flag !== (supply < 0.0)) begin
        failures++;
        $display("FAIL supply %0.1f LSB: FLAG %b at READY", supply, flag);
      end
    end

    // RESET BY POWER-DOWN
    pd = 1'b1;
    #(Period / 4);
    cases++;
    if (ready !== 1'b0 || flag !== 1'b0 || run !== 1'b0 || cal !== 1'b1 || trim !== 6'd0) begin
      failures++;
      $display("FAIL power-down left READY %b FLAG %b RUN %b CAL %b TRIM %b", ready, flag, run, cal, trim);
    end

    $display("logic cases %0d failures %0d", cases, failures);
    if (failures != 0) $fatal(1, "calibration logic failed");
    $finish;
  end

endmodule
