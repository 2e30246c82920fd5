// Reset test: every output of the logic must be known in reset and for 2000 cycles after it.
`timescale 1ps / 1fs

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb = 1'b0;
  logic       iq_d = 1'b0;
  logic       above = 1'b0;
  logic       below = 1'b0;
  logic [5:0] reg_addr = 6'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       ctrl_clk, cp_en, preset, lock;
  logic [5:0] bank;
  logic [3:0] icp, psel;
  logic [6:0] iq;
  logic [7:0] reg_rdata;

  mahiq_logic dut (.*);

  always #1893.939 ref_clk = ~ref_clk;
  always #1901.0 fb = ~fb;   // slightly slow, so the search and calibration run

  // OUTPUT CHECK
  localparam int OUTPUTS = 9;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"ctrl_clk", "bank", "icp", "iq", "cp_en", "preset", "psel", "reg_rdata", "lock"};

  task automatic sample();
    if ($isunknown(ctrl_clk))  unknown[0] = 1'b1;
    if ($isunknown(bank))      unknown[1] = 1'b1;
    if ($isunknown(icp))       unknown[2] = 1'b1;
    if ($isunknown(iq))        unknown[3] = 1'b1;
    if ($isunknown(cp_en))     unknown[4] = 1'b1;
    if ($isunknown(preset))    unknown[5] = 1'b1;
    if ($isunknown(psel))      unknown[6] = 1'b1;
    if ($isunknown(reg_rdata)) unknown[7] = 1'b1;
    if ($isunknown(lock))      unknown[8] = 1'b1;
  endtask

  // RESET VALUES
  // In reset the filter must be preset to 0.575 V (psel 0000) with the pump off and lock low.
  int wrong_values = 0;

  task automatic check_reset_values();
    if (psel !== 4'b0000 || preset !== 1'b1 || cp_en !== 1'b0 || lock !== 1'b0) begin
      wrong_values++;
      $display("reset value wrong: psel %b preset %b cp_en %b lock %b", psel, preset, cp_en, lock);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #20000;
    repeat (50) begin
      #1000;
      sample();
      check_reset_values();
    end

    // AFTER RELEASE
    // Every register address is read in turn, so the whole read mux is covered.
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      @(negedge ctrl_clk);
      reg_addr = 6'(cycle);
      #1000;
      sample();
    end

    for (int output_index = 0; output_index < OUTPUTS; output_index++)
      if (unknown[output_index]) $display("unknown output %s", names[output_index]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_value_errors = %0d", wrong_values);
    $finish;
  end

  // A stopped logic clock would leave the loop above waiting, so it counts as one more unknown.
  initial begin
    #200000000;
    $display("unknown output ctrl_clk, stopped");
    $display("unknown_outputs = %0d", $countones(unknown) + 1);
    $display("reset_value_errors = %0d", wrong_values);
    $finish;
  end

endmodule
