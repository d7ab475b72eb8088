// NAND2_4: written by amplegate.verilog from the function string
`timescale 1ns/1ps
`celldefine
module NAND2_4 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A & B);
endmodule
`endcelldefine
