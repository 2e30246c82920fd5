// Counts feedback edges while the gate from the logic clock is open.
`timescale 1ns / 1ps

module fb_counter #(
  parameter int WIDTH = 17
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             gate,      // from ctrl_clk
  output logic             seen,      // gate has reached this domain
  output logic [WIDTH-1:0] count      // stable from two fb cycles after the gate closes
);

  logic [1:0] gate_sync;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      gate_sync <= 2'b00;
      seen      <= 1'b0;
      count     <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      seen      <= gate_sync[1];
      if (gate_sync[1] && !seen)       count <= WIDTH'(1);
      else if (gate_sync[1] && ~&count) count <= count + WIDTH'(1);
    end

endmodule
