// The atimon macro with its analog core as a real-number model and the calibration logic as RTL.
`timescale 1ns / 1ps

module atimon_model (
  input  logic       clk,
  input  logic       en,
  input  logic       pd,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal,
  output logic       run,
  output logic       ready,
  output logic       flag,
  output logic       dec,
  output logic       gclk
);

  // CLOCK GATE
  // The enable is latched while CLK is low, as in sky130_fd_sc_hd__dlclkp.
  logic enable;

  always @* if (!clk) enable = en & ~pd;

  assign gclk = clk & enable;

  atimon_analog core (
    .clk(gclk),
    .pd,
    .trim,
    .half,
    .cal,
    .run,
    .dec
  );

  atimon_cal logic_core (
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

endmodule
