// NAND4_2: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module NAND4_2 (Y, A, B, C, D);
  output Y;
  input A;
  input B;
  input C;
  input D;

  assign Y = ~(A & B & C & D);

  specify
    (A => Y) = (0.085, 0.126);
    (B => Y) = (0.092, 0.139);
    (C => Y) = (0.097, 0.143);
    (D => Y) = (0.100, 0.146);
  endspecify
endmodule
`endcelldefine
