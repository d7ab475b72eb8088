// AOI22_2: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module AOI22_2 (Y, A1, A2, B1, B2);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;

  assign Y = ~((A1 & A2) | (B1 & B2));

  specify
    (A1 => Y) = (0.130, 0.112);
    (A2 => Y) = (0.138, 0.113);
    (B1 => Y) = (0.118, 0.094);
    (B2 => Y) = (0.126, 0.096);
  endspecify
endmodule
`endcelldefine
