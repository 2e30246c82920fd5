// Gear-shift integrator that trims the I/Q corrector code from the detector's decisions.
`timescale 1ns / 1ps

module iq_integrator (
  input  logic       ctrl_clk,
  input  logic       rst_n,
  input  logic       enable,     // loop locked
  input  logic       decision,   // detector comparator d
  output logic [6:0] code        // corrector iq[6:0]
);

  // A high decision means Q lags I by more than 90 degrees. A higher code delays Q,
  // so a high decision lowers the code.

  localparam logic [6:0] CODE_MID  = 7'd64;
  localparam logic [2:0] GEAR_FINE = 3'd5;  // 1 LSB for every four decisions of one sign

  // GEAR AND RUN LENGTH
  logic [2:0] gear;       // step 16 >> gear below GEAR_FINE
  logic       previous;   // last decision taken
  logic       seen;       // previous is valid
  logic [1:0] run;        // decisions of one sign since the last fine step

  logic       turned;
  logic [2:0] gear_next;
  logic [2:0] run_total;
  logic [4:0] step;

  always_comb begin
    turned    = seen && (decision != previous);
    gear_next = (turned && gear != GEAR_FINE) ? gear + 3'd1 : gear;
    run_total = turned ? 3'd1 : {1'b0, run} + 3'd1;
    if (gear_next != GEAR_FINE) step = 5'd16 >> gear_next;
    else                        step = (run_total == 3'd4) ? 5'd1 : 5'd0;
  end

  // CODE
  logic [7:0] lowered, raised;

  assign lowered = {1'b0, code} - {3'b000, step};
  assign raised  = {1'b0, code} + {3'b000, step};

  // The falling edge is used because the comparator resolves on the rising edge and d has
  // settled by then, and the new code still has half a cycle to reach the detector.
  always_ff @(negedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      code     <= CODE_MID;
      gear     <= 3'd0;
      previous <= 1'b0;
      seen     <= 1'b0;
      run      <= 2'd0;
    end else if (enable) begin
      gear     <= gear_next;
      previous <= decision;
      seen     <= 1'b1;
      run      <= (gear_next == GEAR_FINE && run_total != 3'd4) ? run_total[1:0] : 2'd0;
      if (decision) code <= lowered[7] ? 7'd0 : lowered[6:0];
      else          code <= raised[7] ? 7'd127 : raised[6:0];
    end

endmodule
