// Calibration search, FLAG register and READY of the atimon brown-out monitor.
`timescale 1ns / 1ps

module atimon_cal #(
  parameter int N_WAIT = 72  // 1.5 times the slowest refstart settling, fs at 1.4 V and 0 C
) (
  input  logic       clk,    // gated clock
  input  logic       en,
  input  logic       pd,
  input  logic       dec,    // 1 when X is below VREF
  output logic [5:0] trim,   // sign-magnitude, trim[5] selects the positive array
  output logic       half,
  output logic       cal,
  output logic       run,
  output logic       ready,
  output logic       flag
);

  typedef enum logic [2:0] {
    WAIT,
    SIGN,
    MAG,
    FIRST,
    NORMAL
  } state_t;

  localparam int CountBits = $clog2(N_WAIT + 1);

  // RESET SYNCHRONISER
  logic arst_n;
  logic [1:0] sync;
  logic rst_n;

  assign arst_n = en & ~pd;

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // SEARCH AND NORMAL MODE
  // Every register moves on the falling edge, because DEC is resolved while
  // the clock is high and the phases return to rest while it is low.
  state_t state;
  logic [CountBits-1:0] count;
  logic [2:0] bit_index;
  logic sign;
  logic [1:0] firing;
  logic [1:0] votes;
  logic keep;

  // MAJORITY OF THREE
  // Bits 1 and 0 are each decided by three firings, because the comparator's
  // noise, 0.2 mV to 0.27 mV rms by the cmpnoise estimate, can flip a single
  // decision near the threshold. votes counts the earlier firings that kept
  // the bit.
  always_comb begin
    if (bit_index > 3'd1) keep = dec == sign;
    else keep = votes == 2'd2 || (votes == 2'd1 && dec == sign);
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      count <= '0;
      bit_index <= 3'd4;
      sign <= 1'b0;
      firing <= 2'd0;
      votes <= 2'd0;
      trim <= 6'd0;
      half <= 1'b0;
      cal <= 1'b1;
      run <= 1'b0;
      ready <= 1'b0;
      flag <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 1'b1;
          if (count == CountBits'(N_WAIT - 1)) begin
            state <= SIGN;
            run <= 1'b1;
          end
        end

        SIGN: begin
          sign <= dec;
          trim <= {dec, 5'b10000};
          half <= 1'b1;
          bit_index <= 3'd4;
          state <= MAG;
        end

        MAG: begin
          if (bit_index <= 3'd1 && firing != 2'd2) begin
            firing <= firing + 1'b1;
            if (dec == sign) votes <= votes + 1'b1;
          end else begin
            firing <= 2'd0;
            votes <= 2'd0;
            if (!keep) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              half <= 1'b0;
              cal <= 1'b0;
              state <= FIRST;
            end else begin
              trim[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        // READY rises with the first normal-mode decision in FLAG
        FIRST: begin
          flag <= dec;
          ready <= 1'b1;
          state <= NORMAL;
        end

        default: flag <= dec;
      endcase
    end
  end

endmodule
