// Bench searcher of the offset deck, for ngspice d_cosim; not part of the
// macro. While ARM is high it sets the 9-bit code that places X - INN, one
// trial a clock: first the lowest code, then the highest, so that each
// threshold is bracketed by the whole span, then a successive approximation
// from the top bit down, and then the step above its result and the result in
// turn, so that a decision that misled the search shows as a high decision
// above a low one. DEC is read on the
// falling clock edge, as the calibration logic reads it; DEC high means X is
// below the threshold, so the bit stays set. While ARM is low the code rests
// at the lowest value.
`timescale 1ns / 1ps

module offset_search (
  input  logic clk,
  input  logic arm,
  input  logic dec,
  output logic c8,
  output logic c7,
  output logic c6,
  output logic c5,
  output logic c4,
  output logic c3,
  output logic c2,
  output logic c1,
  output logic c0
);

  logic [8:0] code = 9'd0;
  logic [8:0] best = 9'd0;
  logic [3:0] trial = 4'd0;  // 0 lowest, 1 highest, 2 to 10 bits 8 to 0, 11 result, 12 step above
  logic [8:0] next;
  logic [8:0] above;

  assign {c8, c7, c6, c5, c4, c3, c2, c1, c0} = code;

  // The code with this trial's bit decided and the next bit set
  always_comb begin
    next = code;
    if (trial >= 4'd2 && trial <= 4'd10) begin
      if (!dec) next[4'd10 - trial] = 1'b0;
      if (trial < 4'd10) next[4'd9 - trial] = 1'b1;
    end
    above = (best == 9'h1ff) ? best : best + 9'd1;
  end

  always_ff @(negedge clk) begin
    if (!arm) begin
      code  <= 9'd0;
      trial <= 4'd0;
    end else if (trial == 4'd0) begin
      code  <= 9'h1ff;
      trial <= 4'd1;
    end else if (trial == 4'd1) begin
      code  <= 9'h100;
      trial <= 4'd2;
    end else if (trial < 4'd10) begin
      code  <= next;
      trial <= trial + 4'd1;
    end else if (trial == 4'd10) begin
      best  <= next;
      code  <= (next == 9'h1ff) ? next : next + 9'd1;
      trial <= 4'd12;
    end else if (trial == 4'd12) begin
      code  <= best;
      trial <= 4'd11;
    end else begin
      code  <= above;
      trial <= 4'd12;
    end
  end

endmodule
