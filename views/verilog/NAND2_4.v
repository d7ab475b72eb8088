// NAND2_4: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module NAND2_4 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A & B);

  specify
    (A => Y) = (0.075, 0.086);
    (B => Y) = (0.082, 0.089);
  endspecify
endmodule
`endcelldefine
