// Real-number model of the analog core of atimon: reference, divider, trim DAC, comparator and SR latch.
`timescale 1ns / 1ps

module atimon_analog (
  input  logic       clk,    // gated clock, evaluation on the rising edge
  input  logic       pd,
  input  logic [5:0] trim,
  input  logic       half,
  input  logic       cal,
  input  logic       run,
  output logic       dec
);

  // PARAMETERS FROM THE BLOCK RUNS
  // Set by the bench before EN rises. Trim steps are per volt of VDD, because
  // every plate swings from rail to rail.
  real vdd = 1.8;              // V, present supply, set by the bench
  real vref = 0.144;           // V, settled reference
  real vref_noise = 0.0;       // V rms at INN, closed form, 0 for the comparison
  real comparator_noise = 0.0; // V rms at the input per firing, estimated from .noise, 0 for the comparison
  real ratio = 0.0889;         // C_A / C_X
  real lsb_positive = 1.6e-3;  // V at X per V of VDD, one code step of the positive array
  real lsb_negative = 1.6e-3;  // the same for the negative array
  real bit_positive[5] = '{0.0, 0.0, 0.0, 0.0, 0.0};  // each bit's step per V of VDD, 0 for 2^i LSB
  real bit_negative[5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real half_down = 0.8e-3;     // half-LSB plate on BN, per V of VDD
  real half_up = 0.8e-3;       // half-LSB plate on BP, per V of VDD
  real offset_wake = 0.0;      // V, threshold of X - INN in calibration at vdd_wake
  real offset_trip = 0.0;      // V, threshold of X - INN in normal mode at vdd_trip
  real vdd_wake = 1.8;
  real vdd_trip = 1.62;
  integer seed = 1;

  real x;
  real inn;
  real sample;

  // The threshold moves with VDD, linearly between the two points where it was simulated
  function automatic real offset_at(input real supply);
    if (vdd_wake == vdd_trip) return offset_trip;
    return offset_wake + (supply - vdd_wake) * (offset_trip - offset_wake) / (vdd_trip - vdd_wake);
  endfunction

  // Shift of X by the code and the half step, at the present supply. Each bit
  // takes its own step where the block runs gave one.
  function automatic real shift_at(input logic [5:0] code, input logic half_step, input real supply);
    real steps;
    steps = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if (code[bit_index]) begin
        if (code[5]) steps += bit_positive[bit_index] > 0.0 ? bit_positive[bit_index] : lsb_positive * (1 << bit_index);
        else steps += bit_negative[bit_index] > 0.0 ? bit_negative[bit_index] : lsb_negative * (1 << bit_index);
      end
    end
    if (code[5]) return supply * (steps - (half_step ? half_down : 0.0));
    return supply * ((half_step ? half_up : 0.0) - steps);
  endfunction

  initial dec = 1'b0;

  // EVALUATION
  // X and INN are both reset to the same VREF in calibration, so the
  // reference noise enters only the normal connection.
  always @(posedge clk) begin
    if (run && !pd) begin
      sample = vref + (vref_noise > 0.0 ? vref_noise * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
      inn = sample;
      if (cal) x = sample + shift_at(trim, half, vdd);
      else x = ratio * vdd + shift_at(trim, half, vdd);
      dec <= (x - inn) + (comparator_noise > 0.0 ? comparator_noise * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0)
             < offset_at(vdd);
    end
  end

endmodule
