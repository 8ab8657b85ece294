// Unknown outputs of the calibration logic after every way into and out of reset.
`timescale 1ns / 1ps

module atimon_cal_reset_tb;

  localparam real Period = 1000.0;
  localparam int Window = 100;  // past READY at N_WAIT = 72

  logic clk = 1'b0;
  logic en;  // unknown until the first reset, as at power-up
  logic pd = 1'b0;
  logic enable_latch;
  logic gclk;
  logic dec = 1'b0;
  logic [5:0] trim;
  logic half, cal, run, ready, flag;

  int seed = 7;
  int unknown_outputs = 0;
  int samples = 0;
  int releases = 0;
  bit dec_unknown;

  atimon_cal dut (
    .clk(gclk),
    .en,
    .pd,
    .dec,
    .trim,
    .half,
    .cal,
    .run,
    .ready,
    .flag
  );

  always #(Period / 2) clk = ~clk;

  // CLOCK GATE
  // Behaviour of the kit's dlclkp, whose latch is open while CLK is low.
  always @* if (!clk) enable_latch = en & ~pd;
  assign gclk = clk & enable_latch;

  // COMPARATOR
  // The SR latch always holds a level, so DEC is a seeded random bit from each
  // evaluation on. The dec_unknown plusarg drives it unknown instead, to check
  // that this testbench counts what it must.
  always @(posedge clk) #(Period / 4) dec = dec_unknown ? 1'bx : 1'($random(seed));

  // UNKNOWN OUTPUT BITS
  function automatic int unknown_bits();
    logic [10:0] outputs;
    outputs = {trim, half, cal, run, ready, flag};
    unknown_bits = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic watch(input int cycles);
    repeat (cycles) begin
      @(posedge clk) #(Period / 8);
      unknown_outputs += unknown_bits();
      samples++;
      @(negedge clk) #(Period / 8);
      unknown_outputs += unknown_bits();
      samples++;
    end
  endtask

  // EN and PD move at an offset into the clock period, so that some moves
  // fall while the clock gate's latch is open and some while it is closed.
  task automatic move(input bit by_pd, input bit asserted, input real offset);
    @(posedge clk) #(offset);
    if (by_pd) pd = asserted;
    else en = ~asserted;
    if (!asserted) releases++;
  endtask

  // Cycles from a release to the next reset: in the synchroniser, the wait,
  // the sign cycle, the magnitude cycles (77 to 82, the repeated firings of
  // bits 1 and 0 among them) and normal mode.
  int stops[11] = '{2, 40, 72, 74, 75, 77, 79, 80, 81, 82, 95};

  initial begin
    dec_unknown = $test$plusargs("dec_unknown");

    // POWER-UP WITH EN LOW
    #(Period / 10) en = 1'b0;
    pd = 1'b0;
    watch(3);

    // EN LOW AT EVERY STAGE
    foreach (stops[k]) begin
      move(1'b0, 1'b0, Period * (k % 10) / 10.0 + 5.0);
      watch(stops[k]);
      move(1'b0, 1'b1, Period * ((k + 3) % 10) / 10.0 + 5.0);
      watch(3);
    end

    // PD HIGH AT EVERY STAGE
    move(1'b0, 1'b0, 5.0);
    foreach (stops[k]) begin
      watch(stops[k]);
      move(1'b1, 1'b1, Period * ((k + 5) % 10) / 10.0 + 5.0);
      watch(3);
      move(1'b1, 1'b0, Period * (k % 10) / 10.0 + 5.0);
    end
    watch(Window);

    // EN RELEASED WHILE PD IS HIGH
    move(1'b1, 1'b1, 250.0);
    move(1'b0, 1'b1, 250.0);
    watch(3);
    move(1'b0, 1'b0, 750.0);
    watch(3);
    move(1'b1, 1'b0, 750.0);
    watch(Window);

    $display("reset releases = %0d", releases);
    $display("reset samples = %0d", samples);
    $display("reset unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
