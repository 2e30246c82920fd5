// Gates the feedback count over a whole number of reference cycles and returns it on ctrl_clk.
`timescale 1ns / 1ps

module freq_counter (
  input  logic        ctrl_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        start,
  input  logic [2:0]  length,   // 256, 1024, 2048, 16384 or 65536 reference cycles
  output logic        busy,
  output logic        done,     // count valid for this cycle and held after it
  output logic [16:0] count
);

  // The count is read HOLD_CYCLES after the gate closes. The fb side needs two fb periods to
  // see the close, which fits as long as fb stays above about 70 MHz.
  localparam int HOLD_CYCLES = 4;

  // GATE
  logic        gate;
  logic [14:0] remaining;   // ctrl_clk cycles, a quarter of the reference cycles
  logic [2:0]  hold;
  logic        waiting;

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      gate      <= 1'b0;
      remaining <= '0;
      hold      <= '0;
      waiting   <= 1'b0;
    end else if (gate) begin
      remaining <= remaining - 15'd1;
      if (remaining == 15'd1) begin
        gate    <= 1'b0;
        waiting <= 1'b1;
        hold    <= 3'(HOLD_CYCLES);
      end
    end else if (waiting) begin
      hold <= hold - 3'd1;
      if (hold == 3'd1) waiting <= 1'b0;
    end else if (start) begin
      gate <= 1'b1;
      case (length)
        3'd0:    remaining <= 15'd64;
        3'd1:    remaining <= 15'd256;
        3'd2:    remaining <= 15'd512;
        3'd3:    remaining <= 15'd4096;
        default: remaining <= 15'd16384;
      endcase
    end

  assign busy = gate || waiting;

  // FEEDBACK DOMAIN
  logic        seen;
  logic [16:0] fb_count;

  fb_counter #(.WIDTH(17)) counter (
    .fb    (fb),
    .rst_n (rst_n),
    .gate  (gate),
    .seen  (seen),
    .count (fb_count)
  );

  // RESULT
  // A window counts only if seen rose after its start. An fb that stopped with the gate open
  // leaves seen high and its last count on the bus, and such a window must read zero.
  logic [2:0] seen_sync;
  logic       fresh;

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      seen_sync <= 3'b000;
      fresh     <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      seen_sync <= {seen_sync[1:0], seen};
      done      <= waiting && hold == 3'd1;
      if (start && !busy)                    fresh <= 1'b0;
      else if (seen_sync[1] && !seen_sync[2]) fresh <= 1'b1;
      if (waiting && hold == 3'd1) count <= fresh ? fb_count : 17'd0;
    end

endmodule
