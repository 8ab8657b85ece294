// Scalar pins around the calibration logic for ngspice d_cosim.
`timescale 1ns / 1ps

module atimon_cal_pins #(
  parameter int N_WAIT = 72
) (
  input  logic clk,
  input  logic en,
  input  logic pd,
  input  logic dec,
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
  output logic flag
);

  atimon_cal #(.N_WAIT(N_WAIT)) logic_core (
    .clk,
    .en,
    .pd,
    .dec,
    .trim({trim5, trim4, trim3, trim2, trim1, trim0}),
    .half,
    .cal,
    .run,
    .ready,
    .flag
  );

endmodule
