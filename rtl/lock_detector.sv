// Declares lock from the 256-cycle feedback windows and flags a loop held outside the vmon window.
`timescale 1ns / 1ps

module lock_detector (
  input  logic        ctrl_clk,
  input  logic        rst_n,
  input  logic        enable,        // loop closed
  input  logic        window_done,
  input  logic [16:0] window_count,
  input  logic        above,         // vmon, tuning voltage above 0.70 V
  input  logic        below,         // vmon, tuning voltage below 0.45 V
  output logic        in_lock,
  output logic        railed_high,
  output logic        railed_low
);

  localparam logic [17:0] WINDOW       = 18'd256;
  localparam logic [4:0]  RAIL_SAMPLES = 5'd16;

  // WINDOW ERROR
  logic signed [17:0] error;
  logic        [17:0] magnitude;
  logic               near, far;

  assign error     = $signed({1'b0, window_count}) - $signed(WINDOW);
  assign magnitude = error[17] ? 18'(-error) : 18'(error);
  assign near      = magnitude <= 18'd1;
  assign far       = magnitude >= 18'd3;

  // LOCK
  // A window two counts off neither breaks lock nor counts toward it.
  logic [1:0] good;   // windows within one count in a row

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      good    <= 2'd0;
      in_lock <= 1'b0;
    end else if (!enable) begin
      good    <= 2'd0;
      in_lock <= 1'b0;
    end else if (window_done) begin
      if (far) begin
        good    <= 2'd0;
        in_lock <= 1'b0;
      end else if (near) begin
        if (good == 2'd3) in_lock <= 1'b1;
        else              good <= good + 2'd1;
      end else if (!in_lock) begin
        good <= 2'd0;
      end
    end

  // RAILED LOOP
  logic [4:0] high_run, low_run;

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      high_run <= 5'd0;
      low_run  <= 5'd0;
    end else if (!enable) begin
      high_run <= 5'd0;
      low_run  <= 5'd0;
    end else begin
      high_run <= !above ? 5'd0 : (high_run == RAIL_SAMPLES) ? high_run : high_run + 5'd1;
      low_run  <= !below ? 5'd0 : (low_run == RAIL_SAMPLES) ? low_run : low_run + 5'd1;
    end

  assign railed_high = high_run == RAIL_SAMPLES;
  assign railed_low  = low_run == RAIL_SAMPLES;

endmodule
