// Trims the I/Q corrector code from the detector's decisions, first by approximation, then by tracking.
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
  localparam logic [3:0] LAST_STEP = 4'd8;

  // APPROXIMATION AND TRACKING STATE
  logic [3:0] index;      // approximation step taken next
  logic       done;       // approximation finished, tracking
  logic       pending;    // one tracking decision of the sign in previous is waiting
  logic       previous;   // sign of the waiting decision

  // The 32, 4 and 1 LSB steps are each taken twice, so a later decision can undo one made
  // before the detector had settled, from the start or from the step before.
  logic [5:0] size;
  logic [6:0] base;
  logic [5:0] step;
  logic       advance;    // tracking takes its 1 LSB step

  always_comb begin
    case (index)
      4'd0, 4'd1: size = 6'd32;
      4'd2:       size = 6'd16;
      4'd3:       size = 6'd8;
      4'd4, 4'd5: size = 6'd4;
      4'd6:       size = 6'd2;
      default:    size = 6'd1;
    endcase
    advance = pending && (decision == previous);
    base    = (!done && index == 4'd0) ? CODE_MID : code;
    step    = done ? {5'd0, advance} : size;
  end

  // CODE
  logic [7:0] lowered, raised;

  assign lowered = {1'b0, base} - {2'b00, step};
  assign raised  = {1'b0, base} + {2'b00, step};

  // The falling edge is used because the comparator resolves on the rising edge and d has
  // settled by then, and the new code still has half a cycle to reach the detector.
  always_ff @(negedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      code     <= CODE_MID;
      index    <= 4'd0;
      done     <= 1'b0;
      pending  <= 1'b0;
      previous <= 1'b0;
    end else if (enable) begin
      if (decision) code <= lowered[7] ? 7'd0 : lowered[6:0];
      else          code <= raised[7] ? 7'd127 : raised[6:0];
      if (!done) begin
        index <= index + 4'd1;
        done  <= index == LAST_STEP;
      end else begin
        pending  <= !advance;
        previous <= decision;
      end
    end else begin
      // An approximation cut short starts again from mid code, because the code it left
      // can be far from the target. Tracking resumes from the held code.
      if (!done) index <= 4'd0;
      pending <= 1'b0;
    end

endmodule
