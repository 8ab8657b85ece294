// Scalar pins of the offset bench for ngspice d_cosim: the calibration logic
// and the bench's own searcher of X in one Icarus run, because ngspice runs
// one Icarus simulation a deck. The calibration logic is atimon_cal_pins,
// unchanged; the searcher is not part of the macro.
`timescale 1ns / 1ps

module offset_bench_pins (
  input  logic clk,
  input  logic en,
  input  logic pd,
  input  logic dec,
  input  logic arm,
  output logic trim5,
  output logic trim4,
  output logic trim3,
  output logic trim2,
  output logic trim1,
  output logic trim0,
  output logic half,
  output logic cal,
  output logic run,
  output logic ready,
  output logic flag,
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

  // The bench starts from an operating point with the reference running, so
  // twelve cycles of wait are enough for X, INN and VREF to reach their
  // switched steady state.
  atimon_cal_pins #(.N_WAIT(12)) logic_pins (.*);

  offset_search searcher (.*);

endmodule
