// Vector wrapper of the I/Q integrator for ngspice's d_cosim.
`timescale 1ns / 1ps

module iq_cosim (
  input  logic [3:0] inputs,   // ctrl_clk rst_n enable decision, first is MSB
  output logic [6:0] outputs   // code, iq6 first
);

  iq_integrator integrator (
    .ctrl_clk (inputs[3]),
    .rst_n    (inputs[2]),
    .enable   (inputs[1]),
    .decision (inputs[0]),
    .code     (outputs)
  );

endmodule
