// Wake, calibration and falling ramp of the real-number model, on the monitor deck's supply plan.
`timescale 1ns / 1ps

module atimon_model_run;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b1;
  logic [5:0] trim;
  logic half, cal, run, ready, flag, dec, gclk;

  atimon_model dut (.*);

  always #500 clk = ~clk;

  // PARAMETERS
  real vref, vref_noise, comparator_noise, ratio, lsb_positive, lsb_negative, half_down, half_up;
  real offset_wake, offset_trip, vdd_wake, vdd_trip;
  real sigma_vref, sigma_offset, sigma_ratio, sigma_unseen;
  integer draws, seed, noise_seed;

  task automatic need_real(input string name, output real value);
    string format;
    format = {name, "=%f"};
    if (!$value$plusargs(format, value)) begin
      $display("model: no +%s", name);
      $finish;
    end
  endtask

  // SUPPLY PLAN OF THE MONITOR DECK (us)
  // Wake at vdd_wake, 1.80 V from 103, 1.75 V at 114, 5 mV a clock to 1.70 V
  // at 124, then 1 mV a clock, 1.40 V from 295.
  function automatic real plan(input real t);
    if (t < 102.0) return vdd_wake;
    if (t < 103.0) return vdd_wake + (1.80 - vdd_wake) * (t - 102.0);
    if (t < 113.0) return 1.80;
    if (t < 114.0) return 1.80 - 0.05 * (t - 113.0);
    if (t < 124.0) return 1.75 - 0.005 * (t - 114.0);
    if (t < 294.0) return 1.70 - 1.0e-3 * (t - 124.0);
    if (t < 295.0) return 1.53 - 0.13 * (t - 294.0);
    return 1.40;
  endfunction

  function automatic int segment(input real t);
    if (t < 102.0) return 0;
    if (t < 114.0) return 1;
    if (t < 295.0) return 2;
    return 3;
  endfunction

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  // ONE WAKE
  // The supply is set 10 ns before each clock rise from the plan at that rise.
  // The decision of the cycle that starts at rise k is in FLAG at rise k+1,
  // and the trip is the supply at rise k, as the monitor reads it.
  real trip;
  int code;
  bit tripped;
  bit ramp_start_flag;

  task automatic wake;
    real start, t, supply, previous_supply;
    int previous_segment;
    bit previous_ready, first_ramp;
    tripped = 0;
    ramp_start_flag = 0;
    first_ramp = 1;
    en = 1'b0;
    pd = 1'b1;
    dut.core.vdd = vdd_wake;
    repeat (3) @(posedge clk);
    #1700 start = $realtime;  // EN 300 ns before a clock rise, as at 2.2 us in the deck
    en = 1'b1;
    pd = 1'b0;
    previous_ready = 0;
    previous_segment = -1;
    while (!tripped) begin
      @(posedge clk);
      t = ($realtime - start) / 1000.0 + 2.2;
      if (previous_ready && ready && previous_segment == 2) begin
        if (first_ramp) begin
          ramp_start_flag = flag;
          first_ramp = 0;
        end
        if (flag && !ramp_start_flag) begin
          tripped = 1;
          trip = previous_supply;
        end
      end
      if (t > 300.0) break;
      if (ready && !previous_ready) code = signed_code(trim);
      previous_ready = ready;
      previous_segment = segment(t);
      #990 supply = plan(t + 1.0);
      dut.core.vdd = supply;
      previous_supply = supply;
      #10;
    end
  endtask

  // One normal deviate, to a millionth of a sigma
  `define GAUSSIAN ($dist_normal(seed, 0, 1000000) / 1.0e6)

  // COMPARISON AND DRAWS
  real sum, squares, lowest, highest, mean;
  int tripped_draws;
  int histogram[50];  // 5 mV bins from 1.500 V

  initial begin
    need_real("vref", vref);
    need_real("vref_noise", vref_noise);
    need_real("ratio", ratio);
    need_real("lsb_positive", lsb_positive);
    need_real("lsb_negative", lsb_negative);
    need_real("half_down", half_down);
    need_real("half_up", half_up);
    need_real("offset_wake", offset_wake);
    need_real("offset_trip", offset_trip);
    need_real("vdd_wake", vdd_wake);
    need_real("vdd_trip", vdd_trip);
    if (!$value$plusargs("draws=%d", draws)) draws = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_seed = seed + 7919;

    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      real weight;
      if ($value$plusargs($sformatf("bit_positive%0d=%%f", bit_index), weight)) dut.core.bit_positive[bit_index] = weight;
      if ($value$plusargs($sformatf("bit_negative%0d=%%f", bit_index), weight)) dut.core.bit_negative[bit_index] = weight;
    end
    dut.core.vref_noise = vref_noise;
    if ($value$plusargs("comparator_noise=%f", comparator_noise)) dut.core.comparator_noise = comparator_noise;
    dut.core.lsb_positive = lsb_positive;
    dut.core.lsb_negative = lsb_negative;
    dut.core.half_down = half_down;
    dut.core.half_up = half_up;
    dut.core.vdd_wake = vdd_wake;
    dut.core.vdd_trip = vdd_trip;
    dut.core.seed = noise_seed;

    if (draws == 0) begin
      dut.core.vref = vref;
      dut.core.ratio = ratio;
      dut.core.offset_wake = offset_wake;
      dut.core.offset_trip = offset_trip;
      wake();
      $display("code = %0d", code);
      $display("ramp_start_flag = %0d", ramp_start_flag);
      if (tripped) $display("trip_model_v = %.4f", trip);
      else $display("model: FLAG never set on the ramp");
      $finish;
    end

    // Each draw moves VREF, the raw offset, the divider ratio and an offset
    // that the search cannot see, from the spreads of the block runs.
    need_real("sigma_vref", sigma_vref);
    need_real("sigma_offset", sigma_offset);
    need_real("sigma_ratio", sigma_ratio);
    need_real("sigma_unseen", sigma_unseen);
    sum = 0.0;
    squares = 0.0;
    tripped_draws = 0;
    lowest = 10.0;
    highest = 0.0;
    foreach (histogram[bin]) histogram[bin] = 0;
    for (int draw = 0; draw < draws; draw++) begin
      real raw;
      dut.core.vref = vref + sigma_vref * `GAUSSIAN;
      raw = sigma_offset * `GAUSSIAN;
      dut.core.offset_wake = offset_wake + raw;
      dut.core.offset_trip = offset_trip + raw + sigma_unseen * `GAUSSIAN;
      dut.core.ratio = ratio * (1.0 + sigma_ratio * `GAUSSIAN);
      wake();
      if (tripped) begin
        tripped_draws++;
        sum += trip;
        squares += trip * trip;
        if (trip < lowest) lowest = trip;
        if (trip > highest) highest = trip;
        if (trip >= 1.5 && trip < 1.75) histogram[int'($floor((trip - 1.5) / 5e-3))]++;
      end
    end
    $display("draws = %0d", draws);
    $display("tripped = %0d", tripped_draws);
    if (tripped_draws > 1) begin
      mean = sum / tripped_draws;
      $display("trip_mean_v = %.5f", mean);
      $display("trip_sigma_mv = %.3f",
               1e3 * $sqrt((squares - tripped_draws * mean * mean) / (tripped_draws - 1)));
      $display("trip_lowest_v = %.4f", lowest);
      $display("trip_highest_v = %.4f", highest);
    end
    foreach (histogram[bin]) $display("histogram_%0d = %0d", 1500 + 5 * bin, histogram[bin]);
    $finish;
  end

endmodule
