// Stimulus player for the I/Q integrator, driven and checked by test_iq_integrator.py.
`timescale 1ns / 1ps

module iq_integrator_tb;

  logic       ctrl_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       decision = 1'b0;
  logic [6:0] code;
  logic [1:0] stimulus [0:4095];  // {enable, decision} for each cycle
  integer     cycles;

  iq_integrator dut (.*);

  always #7.576 ctrl_clk = ~ctrl_clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no cycles given");
    $readmemb("stimulus.mem", stimulus);

    // RESET
    repeat (2) @(posedge ctrl_clk);
    #1;
    $display("reset %b", code);
    rst_n = 1'b1;

    // ONE DECISION A CYCLE
    // Inputs change just after the rising edge, as the comparator's d does.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      {enable, decision} = stimulus[cycle];
      @(posedge ctrl_clk);
      #1;
      $display("code %0d %b", cycle, code);
    end
    $finish;
  end

endmodule
