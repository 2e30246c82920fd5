// Divides the reference by four into the logic clock and releases the reset in step with it.
`timescale 1ns / 1ps

module clock_reset (
  input  logic ref_clk,
  input  logic rst_n,
  output logic ctrl_clk,
  output logic ctrl_rst_n
);

  // REFERENCE DOMAIN
  logic [1:0] ref_sync;
  logic [1:0] divider;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_sync <= 2'b00;
    else        ref_sync <= {ref_sync[0], 1'b1};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)           divider <= 2'd0;
    else if (ref_sync[1]) divider <= divider + 2'd1;

  assign ctrl_clk = divider[1];

  // LOGIC DOMAIN
  logic [1:0] ctrl_sync;

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) ctrl_sync <= 2'b00;
    else        ctrl_sync <= {ctrl_sync[0], 1'b1};

  assign ctrl_rst_n = ctrl_sync[1];

endmodule
