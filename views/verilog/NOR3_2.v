// NOR3_2: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module NOR3_2 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;

  assign Y = ~(A | B | C);

  specify
    (A => Y) = (0.143, 0.087);
    (B => Y) = (0.141, 0.084);
    (C => Y) = (0.128, 0.076);
  endspecify
endmodule
`endcelldefine
