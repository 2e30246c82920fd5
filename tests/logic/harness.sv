// Testbench top that gives the logic its reference, a modelled feedback clock, vmon and the I/Q detector.
`timescale 1ps / 1fs

module harness;

  // SET BY THE PLANT
  logic   rst_n;                // starts unknown, so the first 0 is a falling edge
  integer fb_hz = 0;            // 0 stops fb
  integer fb_start_fs = 0;      // first fb edge, for the gate phase
  integer vtune_uv = 575000;
  integer iq_skew_mdeg = 0;     // Q lag past 90 degrees at code 64
  integer iq_step_mdeg = 200;   // skew added by one corrector step
  logic [5:0] reg_addr = 6'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  // LOGIC
  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       iq_d = 1'b0;
  logic       above = 1'b0;
  logic       below = 1'b0;
  logic       ctrl_clk, cp_en, preset, lock;
  logic [5:0] bank;
  logic [3:0] icp, psel;
  logic [6:0] iq;
  logic [7:0] reg_rdata;

  mahiq_logic dut (.*);

  // REFERENCE, 264 MHz
  always #1893.939 ref_clk = ~ref_clk;

  // FEEDBACK
  // Each edge time is kept as a real and only the wait is rounded, so the mean frequency is
  // exact. A write to fb_epoch restarts fb with its first edge fb_start_fs later.
  integer fb_epoch = 0;
  real    fb_edge;

  initial forever begin
    fork
      begin
        fb      = 1'b0;
        fb_edge = $realtime + fb_start_fs / 1000.0;
        forever begin
          if (fb_hz <= 0) begin
            #1000;
            fb_edge = $realtime;
          end else begin
            if (fb_edge > $realtime) #(fb_edge - $realtime);
            fb      = ~fb;
            fb_edge = fb_edge + 0.5e12 / fb_hz;
          end
        end
      end
      @(fb_epoch);
    join_any
    disable fork;
  end

  // VMON AND DETECTOR COMPARATORS
  integer iq_error_mdeg;

  always @(posedge ctrl_clk) begin
    above         <= vtune_uv > 700000;
    below         <= vtune_uv < 450000;
    iq_error_mdeg  = iq_skew_mdeg + (integer'(iq) - 64) * iq_step_mdeg;
    iq_d          <= iq_error_mdeg > 0;
  end

endmodule
